cgcf levels with its bias absent, as while en is low
.include circuits/cgcf.spice
.options rshunt=1e12

* supply only; nb, iset and the tails carry no current
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u
Iiset 0 iset 0
Vddt vddt 0 {vdd}
It50 vddt t50 0
It1 vddt t1 0
It2 vddt t2 0
It4 vddt t4 0
It8 vddt t8 0
It16 vddt t16 0

* p and z as the core leaves them: R1 to vcm, C1 to vss
Rs vcm p 30k
X1 p z vcm t50 t1 t2 t4 t8 t16 iset nb vdd 0 cgcf
XC1 z 0 cap_cmim w=40.82u l=40.82u
Rz z vcm 30k

.control
op
let idd_na = -1e9*i(vdd)
print idd_na
print v(x1.off) v(x1.on) v(x1.pb) v(x1.ps) v(x1.s) v(x1.g) v(x1.vcp) v(x1.a) v(x1.b) v(x1.vcn) v(x1.dp) v(x1.n3) v(x1.d1) v(x1.d2) v(x1.d3) v(x1.d4) v(x1.x) v(t50) v(t16) v(iset) v(p) v(z)
.endc
.end
