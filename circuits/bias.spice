* bias: reference current tree and vref/Rset converter

.subckt bias en iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd vss

* enable buffer
XMPE1 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u        ; minimum-length logic
XMNE1 enb en vss vss sg13_hv_nmos w=1u l=0.45u       ; minimum-length logic
XMPE2 enp enb vdd vdd sg13_hv_pmos w=2u l=0.4u       ; minimum-length logic
XMNE2 enp enb vss vss sg13_hv_nmos w=1u l=0.45u      ; minimum-length logic

* iref diode, two 5 uA units, conducts whatever the state of en
XMNREF1 iref iref vss vss sg13_hv_nmos w=2u l=4u     ; 5 uA unit, long for matching
XMNREF2 iref iref vss vss sg13_hv_nmos w=2u l=4u     ; second 5 uA unit

* NMOS sinks with series enable switches
XMNR nr iref vss vss sg13_hv_nmos w=2u l=4u          ; 5 uA to the PMOS reference
XMSR pb enp nr vss sg13_hv_nmos w=2u l=0.45u         ; short switch
XMNC nc iref vss vss sg13_hv_nmos w=1u l=4u          ; 2.5 uA for the cascode bias
XMSC pbc enp nc vss sg13_hv_nmos w=2u l=0.45u        ; short switch
XMNT nt iref vss vss sg13_hv_nmos w=2u l=4u          ; 5 uA OTA tail
XMST tail enp nt vss sg13_hv_nmos w=2u l=0.45u       ; short switch

* cascode bias, 2.5 uA in one weak diode
* Its overdrive is that of a main device and its cascode together plus about
* 0.15 V, so every main device runs just above its saturation voltage and
* the cascode on the diode side of each reference stays saturated.
XMPB pbc pbc vdd vdd sg13_hv_pmos w=1u l=5u          ; five times the mains' current density

* PMOS reference, 5 uA, diode taken at the cascode drain
XMPR pr pb vdd vdd sg13_hv_pmos w=4u l=2u            ; 5 uA, half an output
XMPRC pb pbc pr vdd sg13_hv_pmos w=4u l=1u           ; half an output cascode

* 10 uA outputs
XMPO1 so1 pb vdd vdd sg13_hv_pmos w=8u l=2u          ; 1:2 of XMPR, 10 uA
XMPC1 ibias_cf pbc so1 vdd sg13_hv_pmos w=8u l=1u    ; output cascode
XMPO2 so2 pb vdd vdd sg13_hv_pmos w=8u l=2u          ; 10 uA copy
XMPC2 ibias_bc pbc so2 vdd sg13_hv_pmos w=8u l=1u    ; output cascode
XMPO3 so3 pb vdd vdd sg13_hv_pmos w=8u l=2u          ; 10 uA copy
XMPC3 ibias_agc pbc so3 vdd sg13_hv_pmos w=8u l=1u   ; output cascode
XMPO4 so4 pb vdd vdd sg13_hv_pmos w=8u l=2u          ; 10 uA copy
XMPC4 ibias_dac pbc so4 vdd sg13_hv_pmos w=8u l=1u   ; output cascode
XMPO5 so5 pb vdd vdd sg13_hv_pmos w=8u l=2u          ; 10 uA copy
XMPC5 ibias_ref pbc so5 vdd sg13_hv_pmos w=8u l=1u   ; output cascode

* vref/Rset converter: OTA with NMOS pair (inputs at 1.2 V) driving an NMOS follower into Rset
XMN1 da vref tail vss sg13_hv_nmos w=10u l=1u        ; NMOS pair for the 1.2 V inputs
XMN2 go vr tail vss sg13_hv_nmos w=10u l=1u          ; matched to XMN1
XMP3 da da vdd vdd sg13_hv_pmos w=4u l=2u            ; long mirror load for matching
XMP4 go da vdd vdd sg13_hv_pmos w=4u l=2u            ; matched to XMP3
XCGO go vss cap_cmim w=18u l=18u                     ; 0.5 pF dominant pole
XMSF pset go vr vss sg13_hv_nmos w=10u l=1u          ; follower into Rset

* Rset, 72.7 kOhm of rppd at w = 1 um to track the loop resistors of the elements
XRS1 vr rs1 vss rppd w=1u l=70.4u b=0                ; 18.2 kOhm, quarter of Rset
XRS2 rs1 rs2 vss rppd w=1u l=70.4u b=0               ; Rset segment
XRS3 rs2 rs3 vss rppd w=1u l=70.4u b=0               ; Rset segment
XRS4 rs3 vss vss rppd w=1u l=70.4u b=0               ; Rset segment

* iset reference and matched outputs, same current density as the 10 uA devices
XMPS pss pset vdd vdd sg13_hv_pmos w=13.2u l=2u      ; 16.5 uA at the 10 uA density
XMPSC pset pbc pss vdd sg13_hv_pmos w=13.2u l=1u     ; iset reference cascode
XMPI1 si1 pset vdd vdd sg13_hv_pmos w=13.2u l=2u     ; 1:1 iset copy
XMPIC1 iset1 pbc si1 vdd sg13_hv_pmos w=13.2u l=1u   ; output cascode
XMPI2 si2 pset vdd vdd sg13_hv_pmos w=13.2u l=2u     ; 1:1 iset copy
XMPIC2 iset2 pbc si2 vdd sg13_hv_pmos w=13.2u l=1u   ; output cascode

* disable: PMOS gates to vdd, follower gate to vss
XMDB pb enp vdd vdd sg13_hv_pmos w=1u l=0.4u         ; minimum-length pull-up
XMDC pbc enp vdd vdd sg13_hv_pmos w=1u l=0.4u        ; minimum-length pull-up
XMDS pset enp vdd vdd sg13_hv_pmos w=1u l=0.4u       ; minimum-length pull-up
XMDG go enb vss vss sg13_hv_nmos w=1u l=0.45u        ; minimum-length pull-down

* disable: every output line to vss
* The diodes that these lines feed would otherwise sit on leakage alone, and
* the operating point with en low did not converge.
XMDO1 iset1 enb vss vss sg13_hv_nmos w=1u l=0.45u    ; minimum-length pull-down
XMDO2 iset2 enb vss vss sg13_hv_nmos w=1u l=0.45u    ; minimum-length pull-down
XMDO3 ibias_cf enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum-length pull-down
XMDO4 ibias_bc enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum-length pull-down
XMDO5 ibias_agc enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum-length pull-down
XMDO6 ibias_dac enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum-length pull-down
XMDO7 ibias_ref enb vss vss sg13_hv_nmos w=1u l=0.45u ; minimum-length pull-down
.ends bias
