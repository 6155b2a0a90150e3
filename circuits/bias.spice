* bias: reference current tree and vref/Rset converter

.subckt bias en iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd vss

* enable buffer
XMPE1 enb en vdd vdd sg13_hv_pmos w=2u l=0.4u
XMNE1 enb en vss vss sg13_hv_nmos w=1u l=0.45u
XMPE2 enp enb vdd vdd sg13_hv_pmos w=2u l=0.4u
XMNE2 enp enb vss vss sg13_hv_nmos w=1u l=0.45u

* iref diode, two 5 uA units, conducts whatever the state of en
XMNREF1 iref iref vss vss sg13_hv_nmos w=2u l=4u
XMNREF2 iref iref vss vss sg13_hv_nmos w=2u l=4u

* NMOS sinks with series enable switches
XMNR nr iref vss vss sg13_hv_nmos w=2u l=4u
XMSR pb enp nr vss sg13_hv_nmos w=2u l=0.45u
XMNC nc iref vss vss sg13_hv_nmos w=1u l=4u
XMSC pbc enp nc vss sg13_hv_nmos w=2u l=0.45u
XMNT nt iref vss vss sg13_hv_nmos w=2u l=4u
XMST tail enp nt vss sg13_hv_nmos w=2u l=0.45u

* cascode bias, 2.5 uA through a quarter-size main and cascode device stacked as diodes
XMPB1 pbm pbm vdd vdd sg13_hv_pmos w=2u l=2u
XMPB2 pbc pbc pbm vdd sg13_hv_pmos w=2u l=1u

* PMOS reference, 5 uA, diode taken at the cascode drain
XMPR pr pb vdd vdd sg13_hv_pmos w=4u l=2u
XMPRC pb pbc pr vdd sg13_hv_pmos w=4u l=1u

* 10 uA outputs
XMPO1 so1 pb vdd vdd sg13_hv_pmos w=8u l=2u
XMPC1 ibias_cf pbc so1 vdd sg13_hv_pmos w=8u l=1u
XMPO2 so2 pb vdd vdd sg13_hv_pmos w=8u l=2u
XMPC2 ibias_bc pbc so2 vdd sg13_hv_pmos w=8u l=1u
XMPO3 so3 pb vdd vdd sg13_hv_pmos w=8u l=2u
XMPC3 ibias_agc pbc so3 vdd sg13_hv_pmos w=8u l=1u
XMPO4 so4 pb vdd vdd sg13_hv_pmos w=8u l=2u
XMPC4 ibias_dac pbc so4 vdd sg13_hv_pmos w=8u l=1u
XMPO5 so5 pb vdd vdd sg13_hv_pmos w=8u l=2u
XMPC5 ibias_ref pbc so5 vdd sg13_hv_pmos w=8u l=1u

* vref/Rset converter: OTA with NMOS pair (inputs at 1.2 V) driving an NMOS follower into Rset
XMN1 da vref tail vss sg13_hv_nmos w=10u l=1u
XMN2 go vr tail vss sg13_hv_nmos w=10u l=1u
XMP3 da da vdd vdd sg13_hv_pmos w=4u l=2u
XMP4 go da vdd vdd sg13_hv_pmos w=4u l=2u
XCGO go vss cap_cmim w=18u l=18u
XMSF pset go vr vss sg13_hv_nmos w=10u l=1u

* Rset, 72.7 kOhm of rppd at w = 1 um to track the loop resistors of the elements
XRS1 vr rs1 vss rppd w=1u l=70.4u b=0
XRS2 rs1 rs2 vss rppd w=1u l=70.4u b=0
XRS3 rs2 rs3 vss rppd w=1u l=70.4u b=0
XRS4 rs3 vss vss rppd w=1u l=70.4u b=0

* iset reference and matched outputs, same current density as the 10 uA devices
XMPS pss pset vdd vdd sg13_hv_pmos w=13.2u l=2u
XMPSC pset pbc pss vdd sg13_hv_pmos w=13.2u l=1u
XMPI1 si1 pset vdd vdd sg13_hv_pmos w=13.2u l=2u
XMPIC1 iset1 pbc si1 vdd sg13_hv_pmos w=13.2u l=1u
XMPI2 si2 pset vdd vdd sg13_hv_pmos w=13.2u l=2u
XMPIC2 iset2 pbc si2 vdd sg13_hv_pmos w=13.2u l=1u

* disable: PMOS gates to vdd, follower gate to vss
XMDB pb enp vdd vdd sg13_hv_pmos w=1u l=0.4u
XMDC pbc enp vdd vdd sg13_hv_pmos w=1u l=0.4u
XMDS pset enp vdd vdd sg13_hv_pmos w=1u l=0.4u
XMDG go enb vss vss sg13_hv_nmos w=1u l=0.45u
.ends bias
