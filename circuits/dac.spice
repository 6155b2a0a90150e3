* dac: 5-bit offset current DAC, one output per group of each element

* code input buffer: cg follows pbc when the bit is high and is pulled to vdd when low
.subckt dac_switch code cg pbc vdd vss
XMPI1 codeb code vdd vdd sg13_hv_pmos w=2u l=0.4u     ; minimum-length logic
XMNI1 codeb code vss vss sg13_hv_nmos w=1u l=0.45u    ; minimum-length logic
XMPI2 codet codeb vdd vdd sg13_hv_pmos w=2u l=0.4u    ; minimum-length logic
XMNI2 codet codeb vss vss sg13_hv_nmos w=1u l=0.45u   ; minimum-length logic
* transmission gate, since pbc can sit below the PMOS threshold at the slow corner
XMNT cg codet pbc vss sg13_hv_nmos w=1u l=0.45u       ; short, low on-resistance
XMPT cg codeb pbc vdd sg13_hv_pmos w=1u l=0.4u        ; short, low on-resistance
XMPU cg codet vdd vdd sg13_hv_pmos w=1u l=0.4u        ; short pull-up, bit off
.ends dac_switch

.subckt dac code4 code3 code2 code1 code0 ibias ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 vdd vss

* ibias diode, taken at its cascode drain so that every copy sees the same Vds
* Five copies of the reference sink, because a single wide device is off by 2 % from narrow-width effect.
XMNB1 nbm ibias vss vss sg13_hv_nmos w=1.6u l=8u      ; five copies of XMNR, no narrow-width error
XMNB2 nbm ibias vss vss sg13_hv_nmos w=1.6u l=8u      ; copy of XMNR
XMNB3 nbm ibias vss vss sg13_hv_nmos w=1.6u l=8u      ; copy of XMNR
XMNB4 nbm ibias vss vss sg13_hv_nmos w=1.6u l=8u      ; copy of XMNR
XMNB5 nbm ibias vss vss sg13_hv_nmos w=1.6u l=8u      ; copy of XMNR
XMNBC ibias vcnd nbm vss sg13_hv_nmos w=4u l=1u       ; input cascode

* cascode bias, fed forward from the ibias pin, so it has no all-off state of its own
XMNV nv ibias vss vss sg13_hv_nmos w=0.8u l=8u        ; about 1 uA, half of XMNR
XMPV nv nv vdd vdd sg13_hv_pmos w=2u l=2u             ; PMOS diode
XMPV2 vcnd nv vdd vdd sg13_hv_pmos w=2u l=2u          ; 1:1 into the vcnd diode
XMNVD vcnd vcnd vss vss sg13_hv_nmos w=0.4u l=16u     ; weak diode, vcnd one Vdsat above the mirror Vgs

* 2 uA reference sink with its cascode
XMNR nr ibias vss vss sg13_hv_nmos w=1.6u l=8u        ; 2 uA, one fifth of ibias, 13 um2
XMNRC pb vcnd nr vss sg13_hv_nmos w=1.6u l=1u         ; cascode, same Vds as the diode

* wide-swing cascode gate: one dense diode puts the main devices near 0.2 V of Vsd
XMNA na ibias vss vss sg13_hv_nmos w=0.8u l=8u        ; 1 uA, half of XMNR
XMNAC pbc vcnd na vss sg13_hv_nmos w=0.8u l=1u        ; cascode
XMPA pbc pbc vdd vdd sg13_hv_pmos w=1u l=2u           ; Vsg one cascode Vsg plus about 0.2 V

* PMOS reference, eight 0.25 uA units at 2 uA with the diode taken at the cascode drain
* Each group of units is simulated as one device of the group's whole area, so
* its mismatch draw has the group's sigma. The main devices run at about 0.2 V
* of Vsd under the wide-swing cascode, so an output stays in saturation up to
* 0.35 V below vdd.
XMPR sr pb vdd vdd sg13_hv_pmos w=48u l=4u ng=8        ; 8 units of 6u/4u, 24 um2 each for matching
XMCR pb pbc sr vdd sg13_hv_pmos w=32u l=2u ng=8        ; 8 unit cascodes, weak inversion

* ibias detector: while ibias is absent the weak pull-up wins and every gate goes to its off rail
XMPW off vss vdd vdd sg13_hv_pmos w=0.5u l=40u        ; weak pull-up, about 1 uA
XMNW off ibias vss vss sg13_hv_nmos w=1.6u l=8u       ; 2 uA sink overrides XMPW
XMPO on off vdd vdd sg13_hv_pmos w=1u l=0.4u          ; minimum-length inverter
XMNO on off vss vss sg13_hv_nmos w=1u l=0.45u         ; minimum-length inverter
XMPUB pb on vdd vdd sg13_hv_pmos w=1u l=0.4u          ; main gates to vdd
XMPUC pbc on vdd vdd sg13_hv_pmos w=1u l=0.4u         ; cascode gates to vdd
XMPUV nv on vdd vdd sg13_hv_pmos w=1u l=0.4u          ; vcnd branch off
XMNDV vcnd off vss vss sg13_hv_nmos w=1u l=0.45u      ; cascode bias to vss

* code switches
XS0 code0 cg0 pbc vdd vss dac_switch
XS1 code1 cg1 pbc vdd vss dac_switch
XS2 code2 cg2 pbc vdd vss dac_switch
XS3 code3 cg3 pbc vdd vss dac_switch
XS4 code4 cg4 pbc vdd vss dac_switch

* unit array for layout, rows 1 to 9 (A = element 1, B = element 2, o = offset group, digit = bit)
* Ao Bo Bo A4 Bo Ao A4 Bo Bo A4 A3 B4 Bo Ao B4 A4 A3 Bo
* Ao Bo Ao Bo A1 Ao Bo Ao Ao Bo Bo Ao Bo B1 A3 Bo Ao Bo
* A4 B4 Ao B4 Ao B4 A4 Bo B4 Ao A3 B4 Ao Bo Ao Bo Ao B4
* Ao B2 Ao Bo Ao B2 Ao Bo Ao Bo A4 Bo Ao Bo A4 Bo Ao Bo
* B3 A2 B3 Ao B3 A2 B3 Ao A0 B0 Ao B3 A2 B3 Ao B3 A2 B3
* Bo Ao Bo A4 Bo Ao Bo A4 Bo Ao Bo Ao B2 Ao Bo Ao B2 Ao
* B4 Ao Bo Ao Bo Ao B4 A3 Ao B4 Bo A4 B4 Ao B4 Ao B4 A4
* Bo Ao Bo A3 B1 Bo Ao Bo Bo Ao Ao Bo Ao A1 Bo Ao Bo Ao
* Bo A3 A4 B4 Ao Bo B4 A3 A4 Bo Bo A4 Ao Bo A4 Bo Bo Ao

* element 1 groups, main device and cascode switch
XMP1O s1o pb vdd vdd sg13_hv_pmos w=300u l=4u ng=50     ; offset group, 50 units
XMC1O ib1o pbc s1o vdd sg13_hv_pmos w=200u l=2u ng=50   ; cascode and bit switch
XMP1B0 s1b0 pb vdd vdd sg13_hv_pmos w=6u l=4u ng=1      ; bit 0, 1 unit
XMC1B0 ib1b0 cg0 s1b0 vdd sg13_hv_pmos w=4u l=2u ng=1   ; cascode and bit switch
XMP1B1 s1b1 pb vdd vdd sg13_hv_pmos w=12u l=4u ng=2     ; bit 1, 2 units
XMC1B1 ib1b1 cg1 s1b1 vdd sg13_hv_pmos w=8u l=2u ng=2   ; cascode and bit switch
XMP1B2 s1b2 pb vdd vdd sg13_hv_pmos w=24u l=4u ng=4     ; bit 2, 4 units
XMC1B2 ib1b2 cg2 s1b2 vdd sg13_hv_pmos w=16u l=2u ng=4  ; cascode and bit switch
XMP1B3 s1b3 pb vdd vdd sg13_hv_pmos w=48u l=4u ng=8     ; bit 3, 8 units
XMC1B3 ib1b3 cg3 s1b3 vdd sg13_hv_pmos w=32u l=2u ng=8  ; cascode and bit switch
XMP1B4 s1b4 pb vdd vdd sg13_hv_pmos w=96u l=4u ng=16    ; bit 4, 16 units
XMC1B4 ib1b4 cg4 s1b4 vdd sg13_hv_pmos w=64u l=2u ng=16 ; cascode and bit switch

* element 2 groups, main device and cascode switch
XMP2O s2o pb vdd vdd sg13_hv_pmos w=300u l=4u ng=50     ; offset group, 50 units
XMC2O ib2o pbc s2o vdd sg13_hv_pmos w=200u l=2u ng=50   ; cascode and bit switch
XMP2B0 s2b0 pb vdd vdd sg13_hv_pmos w=6u l=4u ng=1      ; bit 0, 1 unit
XMC2B0 ib2b0 cg0 s2b0 vdd sg13_hv_pmos w=4u l=2u ng=1   ; cascode and bit switch
XMP2B1 s2b1 pb vdd vdd sg13_hv_pmos w=12u l=4u ng=2     ; bit 1, 2 units
XMC2B1 ib2b1 cg1 s2b1 vdd sg13_hv_pmos w=8u l=2u ng=2   ; cascode and bit switch
XMP2B2 s2b2 pb vdd vdd sg13_hv_pmos w=24u l=4u ng=4     ; bit 2, 4 units
XMC2B2 ib2b2 cg2 s2b2 vdd sg13_hv_pmos w=16u l=2u ng=4  ; cascode and bit switch
XMP2B3 s2b3 pb vdd vdd sg13_hv_pmos w=48u l=4u ng=8     ; bit 3, 8 units
XMC2B3 ib2b3 cg3 s2b3 vdd sg13_hv_pmos w=32u l=2u ng=8  ; cascode and bit switch
XMP2B4 s2b4 pb vdd vdd sg13_hv_pmos w=96u l=4u ng=16    ; bit 4, 16 units
XMC2B4 ib2b4 cg4 s2b4 vdd sg13_hv_pmos w=64u l=2u ng=16 ; cascode and bit switch

.ends dac
