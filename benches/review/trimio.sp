Squarer and level shifters of the trim search
.include circuits/buffer.spice
.include circuits/squarer.spice
.include circuits/downshift.spice
.include circuits/upshift.spice
.options method=gear reltol=1e-4 rshunt=1e12

.param fa=1.6meg
.param fb=2meg
.param fc=2.9meg
.param tedge=1u

* supplies: each device under test on its own sources, so its current reads alone
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vsq1m6 vdd_sq1m6 0 {vdd}
Vsq2m vdd_sq2m 0 {vdd}
Vsq2m9 vdd_sq2m9 0 {vdd}
Vdsh vdd_dsh 0 {vdd}
Vdsl vddd_dsl 0 {vddd}
Vush vdd_ush 0 {vdd}
Vusl vddd_usl 0 {vddd}
Vulh vdd_ulh 0 {vdd}
Vull vddd_ull 0 {0.8*vddd}

* references: vcm, the buffers' nb diode and the macro's two iref diodes
Vcm vcm 0 1.35
Inb 0 nb 10u
XMNNB nb nb 0 0 sg13_hv_nmos w=4u l=2u
Iiref 0 iref 10u
XMNR1 iref iref 0 0 sg13_hv_nmos w=2u l=4u
XMNR2 iref iref 0 0 sg13_hv_nmos w=2u l=4u

* enable: low for 1 us, then a 2 ns edge through 1 kOhm
Ven en_source 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd})
Ren en_source en 1k

* I pair from the core's output buffer pair with the product load and the wire
* to the AGC, driven by a sine around vcm
.subckt ipair out_p out_n vcm nb vdd freq=2meg
Vsig sig 0 sin(1.35 0.1 {freq})
Rsig sig in 1k
XBUF in vcm out_p out_n nb vdd 0 buffer
CLP out_p 0 2p
CLN out_n 0 2p
RL out_p out_n 40k
R2 out_n vcm 30k
CWP out_p 0 50f
CWN out_n 0 50f
.ends ipair

* a squarer on a pair at each frequency, and an unloaded twin pair that the kick is read against
XP1M6 ip1m6 in1m6 vcm nb vdd ipair freq={fa}
XR1M6 ipr1m6 inr1m6 vcm nb vdd ipair freq={fa}
XP2M ip2m in2m vcm nb vdd ipair freq={fb}
XR2M ipr2m inr2m vcm nb vdd ipair freq={fb}
XP2M9 ip2m9 in2m9 vcm nb vdd ipair freq={fc}
XR2M9 ipr2m9 inr2m9 vcm nb vdd ipair freq={fc}
XSQ1M6 ip1m6 in1m6 sq1m6 en iref vdd_sq1m6 0 squarer
XSQ2M ip2m in2m sq2m en iref vdd_sq2m 0 squarer
XSQ2M9 ip2m9 in2m9 sq2m9 en iref vdd_sq2m9 0 squarer

* down-shifters into a logic input (a small thin-oxide inverter) and its wire
.subckt logicload in vddd
XMP y in vddd vddd sg13_lv_pmos w=1u l=0.13u
XMN y in 0 0 sg13_lv_nmos w=0.5u l=0.13u
C in 0 5f
.ends logicload
XDN1M6 sq1m6 ck1m6 vdd vddd 0 downshift
XDN2M sq2m ck2m vdd vddd 0 downshift
XDN2M9 sq2m9 ck2m9 vdd vddd 0 downshift
XL1M6 ck1m6 vddd logicload
XL2M ck2m vddd logicload
XL2M9 ck2m9 vddd logicload

* hysteresis: a slow differential triangle, -60 to +60 to -60 mV, through 1 kOhm into 2 pF
Vhp hsp 0 pwl(0 1.32 1.5u 1.32 5.5u 1.38 9.5u 1.32)
Vhn hsn 0 pwl(0 1.38 1.5u 1.38 5.5u 1.32 9.5u 1.38)
Rhp hsp hp 1k
Rhn hsn hn 1k
Chp hp 0 2p
Chn hn 0 2p
XSQH hp hn sqh en iref vdd 0 squarer

* down-shifter alone for its static current, from a 3.3 V edge through 1 kOhm:
* up at 2 us, down at 6 us
Vds dsrc 0 pwl(0 0 2u 0 2.002u {vdd} 6u {vdd} 6.002u 0)
Rds dsrc din 1k
XDS din dout vdd_dsh vddd_dsl 0 downshift
XLD dout vddd logicload

* up-shifters from a vddd edge through 1 kOhm into one DAC switch input, one
* of them with its input and thin-oxide inverter at 80 % of vddd
.subckt dacload in vdd
XMP y in vdd vdd sg13_hv_pmos w=2u l=0.4u
XMN y in 0 0 sg13_hv_nmos w=1u l=0.45u
C in 0 20f
.ends dacload
Vus usrc 0 pwl(0 0 2u 0 2.002u {vddd} 6u {vddd} 6.002u 0)
Rus usrc uin 1k
XUS uin uout vdd_ush vddd_usl 0 upshift
XLU uout vdd dacload
Vul ulsrc 0 pwl(0 0 2u 0 2.002u {0.8*vddd} 6u {0.8*vddd} 6.002u 0)
Rul ulsrc ulin 1k
XUL ulin ulout vdd_ulh vddd_ull 0 upshift
XLUL ulout vdd dacload

.tran 1n 10u 0 2n

.control
save v(ip1m6) v(in1m6) v(ipr1m6) v(inr1m6) v(ip2m) v(in2m) v(ipr2m) v(inr2m)
+ v(ip2m9) v(in2m9) v(ipr2m9) v(inr2m9) v(ck1m6) v(ck2m) v(ck2m9) v(hp) v(hn) v(sqh)
+ v(sq2m) v(din) v(dout) v(uin) v(uout) v(ulin) v(ulout) v(vdd) v(vddd)
+ i(vsq1m6) i(vsq2m) i(vsq2m9) i(vdsh) i(vdsl) i(vush) i(vusl)
run
let half = v(vdd)[0]/2
let halfd = v(vddd)[0]/2

* I pairs for the post script
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata trimio.dat v(ip1m6) v(in1m6) v(ipr1m6) v(inr1m6) v(ip2m) v(in2m) v(ipr2m) v(inr2m) v(ip2m9) v(in2m9) v(ipr2m9) v(inr2m9)

* squarer at each frequency over seven periods from the first rising zero after
* 3 us: delays from the differential zero to ckosc in ns, duty of ckosc in
* percent, mean supply current in uA and the peak kick on either input in uV
foreach name 1m6 2m 2m9
  let d = v(ip{$name}) - v(in{$name})
  let ck = v(ck{$name})
  let idd = -i(vsq{$name})
  let kickp = abs(v(ip{$name}) - v(ipr{$name}))
  let kickn = abs(v(in{$name}) - v(inr{$name}))
  meas tran zrise when d=0 rise=1 td=3u
  meas tran crise when ck=$&halfd rise=1 td=$&zrise
  meas tran zfall when d=0 fall=1 td=$&crise
  meas tran cfall when ck=$&halfd fall=1 td=$&zfall
  meas tran clast when ck=$&halfd rise=8 td=$&zrise
  meas tran flast when ck=$&halfd fall=8 td=$&zrise
  let period = (clast - crise)/7
  let delay_rise_ns = 1e9*(crise - zrise)
  let delay_fall_ns = 1e9*(cfall - zfall)
  let duty_pct = 100*(flast - crise - 7*period)/period
  meas tran iavg avg idd from=$&crise to=$&clast
  meas tran kpeakp max kickp from=3u to=10u
  meas tran kpeakn max kickn from=3u to=10u
  let idd_ua = 1e6*iavg
  let kick_uv = 1e6*(kpeakp + kpeakn + abs(kpeakp - kpeakn))/2
  echo "sq_rise_{$name}_ns = $&delay_rise_ns"
  echo "sq_fall_{$name}_ns = $&delay_fall_ns"
  echo "duty_{$name}_pct = $&duty_pct"
  echo "sq_idd_{$name}_ua = $&idd_ua"
  echo "kick_{$name}_uv = $&kick_uv"
end

* squarer current while en is low, in nA
meas tran ioff avg i(vsq1m6) from=0.5u to=0.95u
let sq_off_na = -1e9*ioff
print sq_off_na

* hysteresis: differential input at each trip of the slow triangle, in mV
let dh = v(hp) - v(hn)
meas tran trip_up find dh when v(sqh)=$&half rise=1
meas tran trip_down find dh when v(sqh)=$&half fall=1
let hyst_mv = 1e3*(trip_up - trip_down)
let trip_mid_mv = 1e3*(trip_up + trip_down)/2
print hyst_mv trip_mid_mv

* shifters: delays from 50 % to 50 % in ns, the down-shifter's behind the 2 MHz
* squarer and the low up-shifter's from 40 % of vddd
meas tran sq_up when v(sq2m)=$&half rise=1 td=3u
meas tran ck_up when v(ck2m)=$&halfd rise=1 td=$&sq_up
meas tran sq_down when v(sq2m)=$&half fall=1 td=3u
meas tran ck_down when v(ck2m)=$&halfd fall=1 td=$&sq_down
let dn_rise = ck_up - sq_up
let dn_fall = ck_down - sq_down
meas tran up_rise trig v(uin) val=$&halfd rise=1 targ v(uout) val=$&half rise=1
meas tran up_fall trig v(uin) val=$&halfd fall=1 targ v(uout) val=$&half fall=1
let lowmid = 0.8*halfd
meas tran ul_rise trig v(ulin) val=$&lowmid rise=1 targ v(ulout) val=$&half rise=1
meas tran ul_fall trig v(ulin) val=$&lowmid fall=1 targ v(ulout) val=$&half fall=1
let dn_rise_ns = 1e9*dn_rise
let dn_fall_ns = 1e9*dn_fall
let up_rise_ns = 1e9*up_rise
let up_fall_ns = 1e9*up_fall
let up_low_rise_ns = 1e9*ul_rise
let up_low_fall_ns = 1e9*ul_fall
print dn_rise_ns dn_fall_ns up_rise_ns up_fall_ns up_low_rise_ns up_low_fall_ns

* shifters: static current in nA, the sum over both supplies and both states
meas tran dhh avg i(vdsh) from=4u to=5.5u
meas tran dhl avg i(vdsl) from=4u to=5.5u
meas tran dlh avg i(vdsh) from=8u to=9.5u
meas tran dll avg i(vdsl) from=8u to=9.5u
meas tran uhh avg i(vush) from=4u to=5.5u
meas tran uhl avg i(vusl) from=4u to=5.5u
meas tran ulh avg i(vush) from=8u to=9.5u
meas tran ull avg i(vusl) from=8u to=9.5u
let dn_static_na = 1e9*(abs(dhh) + abs(dhl) + abs(dlh) + abs(dll))
let up_static_na = 1e9*(abs(uhh) + abs(uhl) + abs(ulh) + abs(ull))
print dn_static_na up_static_na
.endc
.end
