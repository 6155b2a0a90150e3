* CG-CFDOBA
.subckt cfdoba p z wp wn vcm ib iset ibias vdd vss

* 10 uA reference diode, nb = ibias
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u     ; 10 uA reference diode, l=2u for matching

XCF p z vcm ib iset ibias vdd vss cgcf
XBUF z vcm wp wn ibias vdd vss buffer
.ends
