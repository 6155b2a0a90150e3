cgcf p-to-z phase, gain and Rp
.include circuits/cgcf.spice
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Inb 0 nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u
Iib 0 ib {ibv}
.param ibv=16.5u
Iiset 0 iset 16.5u
Vs src 0 dc 1.35 ac 1
Rs src pin 30k
Vip pin p 0
X1 p z vcm ib iset nb vdd 0 cgcf
Viz z zl 0
Cl zl 0 2.5p
Lhold z zh 1e6
Vhold zh 0 1.35
.control
op
print v(p) i(vhold) @n.x1.xmn2.nsg13_hv_nmos[ids] @n.x1.xmp2.nsg13_hv_pmos[ids] @n.x1.xmpt.nsg13_hv_pmos[ids]
print v(x1.t) v(x1.s) v(x1.d4) v(x1.n3) v(x1.b)
let idd = -i(vdd)
print idd
ac lin 3 1meg 2.5meg 4meg
let h = i(viz)/i(vip)
let lag_deg = -180/pi*cph(h)
let bmag = mag(h)
let rp = mag(v(p)/i(vip))
print frequency lag_deg bmag rp
.endc
.end
