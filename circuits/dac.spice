* dac: 5-bit offset current DAC, one output per group of each element

* unit source, 0.25 uA, long main device for matching and a cascode switched by its gate
* The main device runs at about 0.2 V of Vsd under the wide-swing cascode, so
* an output stays in saturation up to 0.35 V below vdd.
.subckt dac_unit out cg pb vdd
XMP src pb vdd vdd sg13_hv_pmos w=6u l=4u             ; 0.25 uA, 24 um2 for matching, Vdsat near 0.12 V
XMC out cg src vdd sg13_hv_pmos w=4u l=2u             ; cascode and bit switch, weak inversion
.ends dac_unit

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

* PMOS reference, eight units at 2 uA with the diode taken at the cascode drain
XR1 pb pbc pb vdd dac_unit
XR2 pb pbc pb vdd dac_unit
XR3 pb pbc pb vdd dac_unit
XR4 pb pbc pb vdd dac_unit
XR5 pb pbc pb vdd dac_unit
XR6 pb pbc pb vdd dac_unit
XR7 pb pbc pb vdd dac_unit
XR8 pb pbc pb vdd dac_unit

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

* array map, rows 1 to 9 (A = element 1, B = element 2, o = offset group, digit = bit)
* Ao Bo Bo A4 Bo Ao A4 Bo Bo A4 A3 B4 Bo Ao B4 A4 A3 Bo
* Ao Bo Ao Bo A1 Ao Bo Ao Ao Bo Bo Ao Bo B1 A3 Bo Ao Bo
* A4 B4 Ao B4 Ao B4 A4 Bo B4 Ao A3 B4 Ao Bo Ao Bo Ao B4
* Ao B2 Ao Bo Ao B2 Ao Bo Ao Bo A4 Bo Ao Bo A4 Bo Ao Bo
* B3 A2 B3 Ao B3 A2 B3 Ao A0 B0 Ao B3 A2 B3 Ao B3 A2 B3
* Bo Ao Bo A4 Bo Ao Bo A4 Bo Ao Bo Ao B2 Ao Bo Ao B2 Ao
* B4 Ao Bo Ao Bo Ao B4 A3 Ao B4 Bo A4 B4 Ao B4 Ao B4 A4
* Bo Ao Bo A3 B1 Bo Ao Bo Bo Ao Ao Bo Ao A1 Bo Ao Bo Ao
* Bo A3 A4 B4 Ao Bo B4 A3 A4 Bo Bo A4 Ao Bo A4 Bo Bo Ao

XU1_01 ib1o pbc pb vdd dac_unit
XU1_02 ib2o pbc pb vdd dac_unit
XU1_03 ib2o pbc pb vdd dac_unit
XU1_04 ib1b4 cg4 pb vdd dac_unit
XU1_05 ib2o pbc pb vdd dac_unit
XU1_06 ib1o pbc pb vdd dac_unit
XU1_07 ib1b4 cg4 pb vdd dac_unit
XU1_08 ib2o pbc pb vdd dac_unit
XU1_09 ib2o pbc pb vdd dac_unit
XU1_10 ib1b4 cg4 pb vdd dac_unit
XU1_11 ib1b3 cg3 pb vdd dac_unit
XU1_12 ib2b4 cg4 pb vdd dac_unit
XU1_13 ib2o pbc pb vdd dac_unit
XU1_14 ib1o pbc pb vdd dac_unit
XU1_15 ib2b4 cg4 pb vdd dac_unit
XU1_16 ib1b4 cg4 pb vdd dac_unit
XU1_17 ib1b3 cg3 pb vdd dac_unit
XU1_18 ib2o pbc pb vdd dac_unit
XU2_01 ib1o pbc pb vdd dac_unit
XU2_02 ib2o pbc pb vdd dac_unit
XU2_03 ib1o pbc pb vdd dac_unit
XU2_04 ib2o pbc pb vdd dac_unit
XU2_05 ib1b1 cg1 pb vdd dac_unit
XU2_06 ib1o pbc pb vdd dac_unit
XU2_07 ib2o pbc pb vdd dac_unit
XU2_08 ib1o pbc pb vdd dac_unit
XU2_09 ib1o pbc pb vdd dac_unit
XU2_10 ib2o pbc pb vdd dac_unit
XU2_11 ib2o pbc pb vdd dac_unit
XU2_12 ib1o pbc pb vdd dac_unit
XU2_13 ib2o pbc pb vdd dac_unit
XU2_14 ib2b1 cg1 pb vdd dac_unit
XU2_15 ib1b3 cg3 pb vdd dac_unit
XU2_16 ib2o pbc pb vdd dac_unit
XU2_17 ib1o pbc pb vdd dac_unit
XU2_18 ib2o pbc pb vdd dac_unit
XU3_01 ib1b4 cg4 pb vdd dac_unit
XU3_02 ib2b4 cg4 pb vdd dac_unit
XU3_03 ib1o pbc pb vdd dac_unit
XU3_04 ib2b4 cg4 pb vdd dac_unit
XU3_05 ib1o pbc pb vdd dac_unit
XU3_06 ib2b4 cg4 pb vdd dac_unit
XU3_07 ib1b4 cg4 pb vdd dac_unit
XU3_08 ib2o pbc pb vdd dac_unit
XU3_09 ib2b4 cg4 pb vdd dac_unit
XU3_10 ib1o pbc pb vdd dac_unit
XU3_11 ib1b3 cg3 pb vdd dac_unit
XU3_12 ib2b4 cg4 pb vdd dac_unit
XU3_13 ib1o pbc pb vdd dac_unit
XU3_14 ib2o pbc pb vdd dac_unit
XU3_15 ib1o pbc pb vdd dac_unit
XU3_16 ib2o pbc pb vdd dac_unit
XU3_17 ib1o pbc pb vdd dac_unit
XU3_18 ib2b4 cg4 pb vdd dac_unit
XU4_01 ib1o pbc pb vdd dac_unit
XU4_02 ib2b2 cg2 pb vdd dac_unit
XU4_03 ib1o pbc pb vdd dac_unit
XU4_04 ib2o pbc pb vdd dac_unit
XU4_05 ib1o pbc pb vdd dac_unit
XU4_06 ib2b2 cg2 pb vdd dac_unit
XU4_07 ib1o pbc pb vdd dac_unit
XU4_08 ib2o pbc pb vdd dac_unit
XU4_09 ib1o pbc pb vdd dac_unit
XU4_10 ib2o pbc pb vdd dac_unit
XU4_11 ib1b4 cg4 pb vdd dac_unit
XU4_12 ib2o pbc pb vdd dac_unit
XU4_13 ib1o pbc pb vdd dac_unit
XU4_14 ib2o pbc pb vdd dac_unit
XU4_15 ib1b4 cg4 pb vdd dac_unit
XU4_16 ib2o pbc pb vdd dac_unit
XU4_17 ib1o pbc pb vdd dac_unit
XU4_18 ib2o pbc pb vdd dac_unit
XU5_01 ib2b3 cg3 pb vdd dac_unit
XU5_02 ib1b2 cg2 pb vdd dac_unit
XU5_03 ib2b3 cg3 pb vdd dac_unit
XU5_04 ib1o pbc pb vdd dac_unit
XU5_05 ib2b3 cg3 pb vdd dac_unit
XU5_06 ib1b2 cg2 pb vdd dac_unit
XU5_07 ib2b3 cg3 pb vdd dac_unit
XU5_08 ib1o pbc pb vdd dac_unit
XU5_09 ib1b0 cg0 pb vdd dac_unit
XU5_10 ib2b0 cg0 pb vdd dac_unit
XU5_11 ib1o pbc pb vdd dac_unit
XU5_12 ib2b3 cg3 pb vdd dac_unit
XU5_13 ib1b2 cg2 pb vdd dac_unit
XU5_14 ib2b3 cg3 pb vdd dac_unit
XU5_15 ib1o pbc pb vdd dac_unit
XU5_16 ib2b3 cg3 pb vdd dac_unit
XU5_17 ib1b2 cg2 pb vdd dac_unit
XU5_18 ib2b3 cg3 pb vdd dac_unit
XU6_01 ib2o pbc pb vdd dac_unit
XU6_02 ib1o pbc pb vdd dac_unit
XU6_03 ib2o pbc pb vdd dac_unit
XU6_04 ib1b4 cg4 pb vdd dac_unit
XU6_05 ib2o pbc pb vdd dac_unit
XU6_06 ib1o pbc pb vdd dac_unit
XU6_07 ib2o pbc pb vdd dac_unit
XU6_08 ib1b4 cg4 pb vdd dac_unit
XU6_09 ib2o pbc pb vdd dac_unit
XU6_10 ib1o pbc pb vdd dac_unit
XU6_11 ib2o pbc pb vdd dac_unit
XU6_12 ib1o pbc pb vdd dac_unit
XU6_13 ib2b2 cg2 pb vdd dac_unit
XU6_14 ib1o pbc pb vdd dac_unit
XU6_15 ib2o pbc pb vdd dac_unit
XU6_16 ib1o pbc pb vdd dac_unit
XU6_17 ib2b2 cg2 pb vdd dac_unit
XU6_18 ib1o pbc pb vdd dac_unit
XU7_01 ib2b4 cg4 pb vdd dac_unit
XU7_02 ib1o pbc pb vdd dac_unit
XU7_03 ib2o pbc pb vdd dac_unit
XU7_04 ib1o pbc pb vdd dac_unit
XU7_05 ib2o pbc pb vdd dac_unit
XU7_06 ib1o pbc pb vdd dac_unit
XU7_07 ib2b4 cg4 pb vdd dac_unit
XU7_08 ib1b3 cg3 pb vdd dac_unit
XU7_09 ib1o pbc pb vdd dac_unit
XU7_10 ib2b4 cg4 pb vdd dac_unit
XU7_11 ib2o pbc pb vdd dac_unit
XU7_12 ib1b4 cg4 pb vdd dac_unit
XU7_13 ib2b4 cg4 pb vdd dac_unit
XU7_14 ib1o pbc pb vdd dac_unit
XU7_15 ib2b4 cg4 pb vdd dac_unit
XU7_16 ib1o pbc pb vdd dac_unit
XU7_17 ib2b4 cg4 pb vdd dac_unit
XU7_18 ib1b4 cg4 pb vdd dac_unit
XU8_01 ib2o pbc pb vdd dac_unit
XU8_02 ib1o pbc pb vdd dac_unit
XU8_03 ib2o pbc pb vdd dac_unit
XU8_04 ib1b3 cg3 pb vdd dac_unit
XU8_05 ib2b1 cg1 pb vdd dac_unit
XU8_06 ib2o pbc pb vdd dac_unit
XU8_07 ib1o pbc pb vdd dac_unit
XU8_08 ib2o pbc pb vdd dac_unit
XU8_09 ib2o pbc pb vdd dac_unit
XU8_10 ib1o pbc pb vdd dac_unit
XU8_11 ib1o pbc pb vdd dac_unit
XU8_12 ib2o pbc pb vdd dac_unit
XU8_13 ib1o pbc pb vdd dac_unit
XU8_14 ib1b1 cg1 pb vdd dac_unit
XU8_15 ib2o pbc pb vdd dac_unit
XU8_16 ib1o pbc pb vdd dac_unit
XU8_17 ib2o pbc pb vdd dac_unit
XU8_18 ib1o pbc pb vdd dac_unit
XU9_01 ib2o pbc pb vdd dac_unit
XU9_02 ib1b3 cg3 pb vdd dac_unit
XU9_03 ib1b4 cg4 pb vdd dac_unit
XU9_04 ib2b4 cg4 pb vdd dac_unit
XU9_05 ib1o pbc pb vdd dac_unit
XU9_06 ib2o pbc pb vdd dac_unit
XU9_07 ib2b4 cg4 pb vdd dac_unit
XU9_08 ib1b3 cg3 pb vdd dac_unit
XU9_09 ib1b4 cg4 pb vdd dac_unit
XU9_10 ib2o pbc pb vdd dac_unit
XU9_11 ib2o pbc pb vdd dac_unit
XU9_12 ib1b4 cg4 pb vdd dac_unit
XU9_13 ib1o pbc pb vdd dac_unit
XU9_14 ib2o pbc pb vdd dac_unit
XU9_15 ib1b4 cg4 pb vdd dac_unit
XU9_16 ib2o pbc pb vdd dac_unit
XU9_17 ib2o pbc pb vdd dac_unit
XU9_18 ib1o pbc pb vdd dac_unit
.ends dac
