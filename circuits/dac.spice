* dac: 5-bit offset current DAC, two matched outputs

* unit source, 0.25 uA, long main device for matching and a cascode switched by its gate
.subckt dac_unit out cg pb vdd
XMP src pb vdd vdd sg13_hv_pmos w=2u l=8u             ; 0.25 uA, 16 um2 for matching
XMC out cg src vdd sg13_hv_pmos w=2u l=2u             ; cascode and bit switch
.ends dac_unit

* code input buffer: cgk follows pbc when the bit is high and is pulled to vdd when low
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

.subckt dac code4 code3 code2 code1 code0 ibias ib1 ib2 vdd vss

* bias input diode and NMOS mirrors, long for matching and low channel-length modulation.
* The diode is five copies of the reference sink, because a single wide device is off by 2 % from narrow-width effect.
XMNB1 ibias ibias vss vss sg13_hv_nmos w=0.8u l=4u    ; five copies of XMNR, no narrow-width error
XMNB2 ibias ibias vss vss sg13_hv_nmos w=0.8u l=4u    ; copy of XMNR
XMNB3 ibias ibias vss vss sg13_hv_nmos w=0.8u l=4u    ; copy of XMNR
XMNB4 ibias ibias vss vss sg13_hv_nmos w=0.8u l=4u    ; copy of XMNR
XMNB5 ibias ibias vss vss sg13_hv_nmos w=0.8u l=4u    ; copy of XMNR
XMNR pr ibias vss vss sg13_hv_nmos w=0.8u l=4u        ; 2 uA reference sink, one fifth of ibias
* Cascode the reference sink to hold its drain at the diode voltage (2 % gain error without it).
* Its gate comes from two stacked diodes at the sink's current density, so it tracks vss and not vdd.
XMNRC pb ncg pr vss sg13_hv_nmos w=0.8u l=4u          ; cascode, same size as XMNR
XMPG ncg pb vdd vdd sg13_hv_pmos w=4u l=8u            ; 0.5 uA, two units' worth
XMNG1 ncg ncg ng1 vss sg13_hv_nmos w=0.4u l=8u        ; 0.5 uA at the sink's density
XMNG2 ng1 ng1 vss vss sg13_hv_nmos w=0.4u l=8u        ; matched to XMNG1
* start-up
* The loop through XMPG and the stacked diodes has a stable all-off state,
* which a transient from en low finds. While ncg sits low the inverter pulls
* pb down; once ncg is up it draws nothing.
XMPSI stg ncg vdd vdd sg13_hv_pmos w=1u l=1u          ; small, light load on ncg
XMNSI stg ncg vss vss sg13_hv_nmos w=1u l=2u          ; small, light load on ncg
XMNSU pb stg vss vss sg13_hv_nmos w=1u l=0.45u        ; short, strong pull-down on pb
XMNC pbc ibias vss vss sg13_hv_nmos w=0.4u l=4u       ; half of XMNR, about 1.1 uA

* cascode bias, 1 uA through four units' worth of main and cascode device, stacked as diodes
XMPB1 pbm pbm vdd vdd sg13_hv_pmos w=8u l=8u          ; four unit main devices
XMPB2 pbc pbc pbm vdd sg13_hv_pmos w=8u l=2u          ; four unit cascodes

* PMOS reference, eight units at 2 uA with the diode taken at the cascode drain
XR1 pb pbc pb vdd dac_unit
XR2 pb pbc pb vdd dac_unit
XR3 pb pbc pb vdd dac_unit
XR4 pb pbc pb vdd dac_unit
XR5 pb pbc pb vdd dac_unit
XR6 pb pbc pb vdd dac_unit
XR7 pb pbc pb vdd dac_unit
XR8 pb pbc pb vdd dac_unit

* code switches
XS0 code0 cg0 pbc vdd vss dac_switch
XS1 code1 cg1 pbc vdd vss dac_switch
XS2 code2 cg2 pbc vdd vss dac_switch
XS3 code3 cg3 pbc vdd vss dac_switch
XS4 code4 cg4 pbc vdd vss dac_switch

* array map, rows 1 to 9 (A = ib1, B = ib2, o = offset, digit = bit)
* Ao Bo Bo A4 Bo Ao A4 Bo Bo A4 A3 B4 Bo Ao B4 A4 A3 Bo
* Ao Bo Ao Bo A1 Ao Bo Ao Ao Bo Bo Ao Bo B1 A3 Bo Ao Bo
* A4 B4 Ao B4 Ao B4 A4 Bo B4 Ao A3 B4 Ao Bo Ao Bo Ao B4
* Ao B2 Ao Bo Ao B2 Ao Bo Ao Bo A4 Bo Ao Bo A4 Bo Ao Bo
* B3 A2 B3 Ao B3 A2 B3 Ao A0 B0 Ao B3 A2 B3 Ao B3 A2 B3
* Bo Ao Bo A4 Bo Ao Bo A4 Bo Ao Bo Ao B2 Ao Bo Ao B2 Ao
* B4 Ao Bo Ao Bo Ao B4 A3 Ao B4 Bo A4 B4 Ao B4 Ao B4 A4
* Bo Ao Bo A3 B1 Bo Ao Bo Bo Ao Ao Bo Ao A1 Bo Ao Bo Ao
* Bo A3 A4 B4 Ao Bo B4 A3 A4 Bo Bo A4 Ao Bo A4 Bo Bo Ao

XU1_01 ib1 pbc pb vdd dac_unit
XU1_02 ib2 pbc pb vdd dac_unit
XU1_03 ib2 pbc pb vdd dac_unit
XU1_04 ib1 cg4 pb vdd dac_unit
XU1_05 ib2 pbc pb vdd dac_unit
XU1_06 ib1 pbc pb vdd dac_unit
XU1_07 ib1 cg4 pb vdd dac_unit
XU1_08 ib2 pbc pb vdd dac_unit
XU1_09 ib2 pbc pb vdd dac_unit
XU1_10 ib1 cg4 pb vdd dac_unit
XU1_11 ib1 cg3 pb vdd dac_unit
XU1_12 ib2 cg4 pb vdd dac_unit
XU1_13 ib2 pbc pb vdd dac_unit
XU1_14 ib1 pbc pb vdd dac_unit
XU1_15 ib2 cg4 pb vdd dac_unit
XU1_16 ib1 cg4 pb vdd dac_unit
XU1_17 ib1 cg3 pb vdd dac_unit
XU1_18 ib2 pbc pb vdd dac_unit
XU2_01 ib1 pbc pb vdd dac_unit
XU2_02 ib2 pbc pb vdd dac_unit
XU2_03 ib1 pbc pb vdd dac_unit
XU2_04 ib2 pbc pb vdd dac_unit
XU2_05 ib1 cg1 pb vdd dac_unit
XU2_06 ib1 pbc pb vdd dac_unit
XU2_07 ib2 pbc pb vdd dac_unit
XU2_08 ib1 pbc pb vdd dac_unit
XU2_09 ib1 pbc pb vdd dac_unit
XU2_10 ib2 pbc pb vdd dac_unit
XU2_11 ib2 pbc pb vdd dac_unit
XU2_12 ib1 pbc pb vdd dac_unit
XU2_13 ib2 pbc pb vdd dac_unit
XU2_14 ib2 cg1 pb vdd dac_unit
XU2_15 ib1 cg3 pb vdd dac_unit
XU2_16 ib2 pbc pb vdd dac_unit
XU2_17 ib1 pbc pb vdd dac_unit
XU2_18 ib2 pbc pb vdd dac_unit
XU3_01 ib1 cg4 pb vdd dac_unit
XU3_02 ib2 cg4 pb vdd dac_unit
XU3_03 ib1 pbc pb vdd dac_unit
XU3_04 ib2 cg4 pb vdd dac_unit
XU3_05 ib1 pbc pb vdd dac_unit
XU3_06 ib2 cg4 pb vdd dac_unit
XU3_07 ib1 cg4 pb vdd dac_unit
XU3_08 ib2 pbc pb vdd dac_unit
XU3_09 ib2 cg4 pb vdd dac_unit
XU3_10 ib1 pbc pb vdd dac_unit
XU3_11 ib1 cg3 pb vdd dac_unit
XU3_12 ib2 cg4 pb vdd dac_unit
XU3_13 ib1 pbc pb vdd dac_unit
XU3_14 ib2 pbc pb vdd dac_unit
XU3_15 ib1 pbc pb vdd dac_unit
XU3_16 ib2 pbc pb vdd dac_unit
XU3_17 ib1 pbc pb vdd dac_unit
XU3_18 ib2 cg4 pb vdd dac_unit
XU4_01 ib1 pbc pb vdd dac_unit
XU4_02 ib2 cg2 pb vdd dac_unit
XU4_03 ib1 pbc pb vdd dac_unit
XU4_04 ib2 pbc pb vdd dac_unit
XU4_05 ib1 pbc pb vdd dac_unit
XU4_06 ib2 cg2 pb vdd dac_unit
XU4_07 ib1 pbc pb vdd dac_unit
XU4_08 ib2 pbc pb vdd dac_unit
XU4_09 ib1 pbc pb vdd dac_unit
XU4_10 ib2 pbc pb vdd dac_unit
XU4_11 ib1 cg4 pb vdd dac_unit
XU4_12 ib2 pbc pb vdd dac_unit
XU4_13 ib1 pbc pb vdd dac_unit
XU4_14 ib2 pbc pb vdd dac_unit
XU4_15 ib1 cg4 pb vdd dac_unit
XU4_16 ib2 pbc pb vdd dac_unit
XU4_17 ib1 pbc pb vdd dac_unit
XU4_18 ib2 pbc pb vdd dac_unit
XU5_01 ib2 cg3 pb vdd dac_unit
XU5_02 ib1 cg2 pb vdd dac_unit
XU5_03 ib2 cg3 pb vdd dac_unit
XU5_04 ib1 pbc pb vdd dac_unit
XU5_05 ib2 cg3 pb vdd dac_unit
XU5_06 ib1 cg2 pb vdd dac_unit
XU5_07 ib2 cg3 pb vdd dac_unit
XU5_08 ib1 pbc pb vdd dac_unit
XU5_09 ib1 cg0 pb vdd dac_unit
XU5_10 ib2 cg0 pb vdd dac_unit
XU5_11 ib1 pbc pb vdd dac_unit
XU5_12 ib2 cg3 pb vdd dac_unit
XU5_13 ib1 cg2 pb vdd dac_unit
XU5_14 ib2 cg3 pb vdd dac_unit
XU5_15 ib1 pbc pb vdd dac_unit
XU5_16 ib2 cg3 pb vdd dac_unit
XU5_17 ib1 cg2 pb vdd dac_unit
XU5_18 ib2 cg3 pb vdd dac_unit
XU6_01 ib2 pbc pb vdd dac_unit
XU6_02 ib1 pbc pb vdd dac_unit
XU6_03 ib2 pbc pb vdd dac_unit
XU6_04 ib1 cg4 pb vdd dac_unit
XU6_05 ib2 pbc pb vdd dac_unit
XU6_06 ib1 pbc pb vdd dac_unit
XU6_07 ib2 pbc pb vdd dac_unit
XU6_08 ib1 cg4 pb vdd dac_unit
XU6_09 ib2 pbc pb vdd dac_unit
XU6_10 ib1 pbc pb vdd dac_unit
XU6_11 ib2 pbc pb vdd dac_unit
XU6_12 ib1 pbc pb vdd dac_unit
XU6_13 ib2 cg2 pb vdd dac_unit
XU6_14 ib1 pbc pb vdd dac_unit
XU6_15 ib2 pbc pb vdd dac_unit
XU6_16 ib1 pbc pb vdd dac_unit
XU6_17 ib2 cg2 pb vdd dac_unit
XU6_18 ib1 pbc pb vdd dac_unit
XU7_01 ib2 cg4 pb vdd dac_unit
XU7_02 ib1 pbc pb vdd dac_unit
XU7_03 ib2 pbc pb vdd dac_unit
XU7_04 ib1 pbc pb vdd dac_unit
XU7_05 ib2 pbc pb vdd dac_unit
XU7_06 ib1 pbc pb vdd dac_unit
XU7_07 ib2 cg4 pb vdd dac_unit
XU7_08 ib1 cg3 pb vdd dac_unit
XU7_09 ib1 pbc pb vdd dac_unit
XU7_10 ib2 cg4 pb vdd dac_unit
XU7_11 ib2 pbc pb vdd dac_unit
XU7_12 ib1 cg4 pb vdd dac_unit
XU7_13 ib2 cg4 pb vdd dac_unit
XU7_14 ib1 pbc pb vdd dac_unit
XU7_15 ib2 cg4 pb vdd dac_unit
XU7_16 ib1 pbc pb vdd dac_unit
XU7_17 ib2 cg4 pb vdd dac_unit
XU7_18 ib1 cg4 pb vdd dac_unit
XU8_01 ib2 pbc pb vdd dac_unit
XU8_02 ib1 pbc pb vdd dac_unit
XU8_03 ib2 pbc pb vdd dac_unit
XU8_04 ib1 cg3 pb vdd dac_unit
XU8_05 ib2 cg1 pb vdd dac_unit
XU8_06 ib2 pbc pb vdd dac_unit
XU8_07 ib1 pbc pb vdd dac_unit
XU8_08 ib2 pbc pb vdd dac_unit
XU8_09 ib2 pbc pb vdd dac_unit
XU8_10 ib1 pbc pb vdd dac_unit
XU8_11 ib1 pbc pb vdd dac_unit
XU8_12 ib2 pbc pb vdd dac_unit
XU8_13 ib1 pbc pb vdd dac_unit
XU8_14 ib1 cg1 pb vdd dac_unit
XU8_15 ib2 pbc pb vdd dac_unit
XU8_16 ib1 pbc pb vdd dac_unit
XU8_17 ib2 pbc pb vdd dac_unit
XU8_18 ib1 pbc pb vdd dac_unit
XU9_01 ib2 pbc pb vdd dac_unit
XU9_02 ib1 cg3 pb vdd dac_unit
XU9_03 ib1 cg4 pb vdd dac_unit
XU9_04 ib2 cg4 pb vdd dac_unit
XU9_05 ib1 pbc pb vdd dac_unit
XU9_06 ib2 pbc pb vdd dac_unit
XU9_07 ib2 cg4 pb vdd dac_unit
XU9_08 ib1 cg3 pb vdd dac_unit
XU9_09 ib1 cg4 pb vdd dac_unit
XU9_10 ib2 pbc pb vdd dac_unit
XU9_11 ib2 pbc pb vdd dac_unit
XU9_12 ib1 cg4 pb vdd dac_unit
XU9_13 ib1 pbc pb vdd dac_unit
XU9_14 ib2 pbc pb vdd dac_unit
XU9_15 ib1 cg4 pb vdd dac_unit
XU9_16 ib2 pbc pb vdd dac_unit
XU9_17 ib2 pbc pb vdd dac_unit
XU9_18 ib1 pbc pb vdd dac_unit
.ends dac
