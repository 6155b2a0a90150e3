* CG-CFDOBA
.subckt cfdoba p z wp wn vcm t50 t1 t2 t4 t8 t16 iset ibias vdd vss

* 10 uA reference diode, nb = ibias
XMNREF ibias ibias vss vss sg13_hv_nmos w=4u l=2u     ; 10 uA reference diode, l=2u for matching

XCF p z vcm t50 t1 t2 t4 t8 t16 iset ibias vdd vss cgcf
XBUF z vcm wp wn ibias vdd vss buffer
.ends
