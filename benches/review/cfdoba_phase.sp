CG-CFDOBA phase bench
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice

* supplies and bench bias
Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vcm vcm 0 1.35
Iibias 0 ibias 10u
Iib 0 ib 16.5u
Iiset 0 iset 16.5u
Iibias2 0 ibias2 10u
Iib2 0 ib2 16.5u
Iiset2 0 iset2 16.5u
Iibias3 0 ibias3 10u
Iib3 0 ib3 16.5u
Iiset3 0 iset3 16.5u

* main copy: p fed through 30 kOhm, z loaded by C1 and wire
Vs src 0 dc 1.35 ac 1
Rs src p 30k
Vip p pi 0
XDUT pi z wp wn vcm ib iset ibias vdd 0 cfdoba
Viz z zl 0
XC1 zl 0 cap_cmim w=40.82u l=40.82u
Cwire zl 0 20f

* hold z at vcm for DC only
Lhold z zh 1e6
Vhold zh 0 1.35

* product loads on wp, wn
Cp wp 0 2p
Cn wn 0 2p
Rwp wp mid 20k
Rwn wn mid 20k
R2 wn vcm 30k

* second copy: z shorted to vcm, gives B
Rs2 src p2 30k
Vip2 p2 pi2 0
XDUT2 pi2 z2 wp2 wn2 vcm ib2 iset2 ibias2 vdd2 0 cfdoba
Vz2 z2 0 1.35

* third copy: p through 30 kOhm to vcm, z driven, gives Rz and Cz
Rs3 vcm p3 30k
XDUT3 p3 z3 wp3 wn3 vcm ib3 iset3 ibias3 vdd2 0 cfdoba
Vz3 z3 0 dc 1.35 ac 1

.control
op
let idd_ua = -i(vdd)*1e6
let vp_off_mv = (v(pi)-1.35)*1e3
let iz_off_na = i(vz2)*1e9
print idd_ua vp_off_mv iz_off_na

* lag of the load current from the current into p
ac lin 1 2.5meg 2.5meg
let hz = i(viz)/i(vip)/abs(real(i(viz)/i(vip)))
let pz_phase_deg = -real(180/pi*cph(hz))
if pz_phase_deg > 180
  let pz_phase_deg = pz_phase_deg - 360
end
let rp_ohm = mag(v(pi)/i(vip))
let yz = -i(vz3)
let rz_mohm = 1e-6/real(yz)
let cz_ff = real(1e15*imag(yz)/(2*pi*2.5e6))
print pz_phase_deg rp_ohm rz_mohm cz_ff

* low-frequency gain with z shorted
ac lin 1 10k 10k
let hb = i(vz2)/i(vip2)
let b_gain = mag(hb)
let b_sign = real(hb)/mag(hb)
print b_gain b_sign
.endc
.end
