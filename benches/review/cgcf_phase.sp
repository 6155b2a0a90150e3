cgcf p-to-z phase, gain and Rp
.include circuits/cgcf.spice
.param code=16
.param iu=0.25u
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Inb 0 nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u
Iiset 0 iset 16.5u

* group tails as the DAC gives them at the code, from their own supply
Vddt vddt 0 {vdd}
It50 vddt t50 {50*iu}
It1 vddt t1 {iu*(code-2*floor(code/2))}
It2 vddt t2 {2*iu*(floor(code/2)-2*floor(code/4))}
It4 vddt t4 {4*iu*(floor(code/4)-2*floor(code/8))}
It8 vddt t8 {8*iu*(floor(code/8)-2*floor(code/16))}
It16 vddt t16 {16*iu*floor(code/16)}

* p through 30 kOhm, z into C1 and held at vcm through an inductor
Vs src 0 dc 1.35 ac 1
Rs src pin 30k
Vip pin p 0
X1 p z vcm t50 t1 t2 t4 t8 t16 iset nb vdd 0 cgcf
Viz z zl 0
Cl zl 0 2.5p
Lhold z zh 1e6
Vhold zh 0 1.35
.control
op
let iz_off_na = 1e9*i(vhold)
let iq_ua = 1e6*@n.x1.xmn2.nsg13_hv_nmos[ids]
let id1_ua = 1e6*@n.x1.xmd1.nsg13_hv_pmos[ids]
let ij1_ua = 1e6*@n.x1.xmj1.nsg13_hv_pmos[ids]
let vp_mv = 1e3*(v(p) - 1.35)
let vdd_s = v(vdd) - v(x1.s)
let idd_ua = -1e6*i(vdd)
print iz_off_na iq_ua id1_ua ij1_ua vp_mv vdd_s idd_ua
print v(x1.s) v(x1.g) v(x1.d1) v(x1.d2) v(t50) v(x1.d3) v(x1.d4) v(x1.n3) v(x1.vcn) v(x1.vcp) v(x1.ps) v(iset)
ac lin 7 1meg 4meg
* 0.5 MHz steps, 2.5 MHz is the fourth point
let h = i(viz)/i(vip)
let lag_deg = -180/pi*cph(h)
let bmag = mag(h)
let rp = mag(v(p)/i(vip))
print frequency lag_deg bmag rp
let lag_2m5_deg = lag_deg[3]
let b = bmag[3]
let rp_ohm = rp[3]
print lag_2m5_deg b rp_ohm
.endc
.end
