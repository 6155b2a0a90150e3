Squarer trip points and duty, one mismatch sample
.include circuits/squarer.spice
.include circuits/downshift.spice
.options method=gear reltol=1e-4 rshunt=1e12

* supplies and the macro's two iref diodes
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iiref 0 iref 10u
XMNR1 iref iref 0 0 sg13_hv_nmos w=2u l=4u
XMNR2 iref iref 0 0 sg13_hv_nmos w=2u l=4u
Ven en 0 {vdd}

* slow differential triangle, -60 to +60 to -60 mV, through 1 kOhm into 2 pF
Vhp hsp 0 pwl(0 1.32 1u 1.32 5u 1.38 9u 1.32)
Vhn hsn 0 pwl(0 1.38 1u 1.38 5u 1.32 9u 1.38)
Rhp hsp hp 1k
Rhn hsn hn 1k
Chp hp 0 2p
Chn hn 0 2p
XSQH hp hn sqh en iref vdd 0 squarer

* 2 MHz pair, 200 mV peak differential, through the buffers' 100 Ohm into 2 pF
* This squarer has its own mismatch draw, so its duty does not follow the trip points above.
Vsp ssp 0 sin(1.35 0.1 2meg)
Vsn ssn 0 sin(1.35 -0.1 2meg)
Rsp ssp sp 100
Rsn ssn sn 100
Csp sp 0 2p
Csn sn 0 2p
XSQS sp sn sqs en iref vdd 0 squarer
XDNS sqs cks vdd vddd 0 downshift
Cks cks 0 5f

.tran 1n 10u 0 2n

.control
save v(hp) v(hn) v(sqh) v(cks) v(vdd) v(vddd)
run
let half = v(vdd)[0]/2
let halfd = v(vddd)[0]/2

* trip points of the triangle, mV
let dh = v(hp) - v(hn)
meas tran trip_up find dh when v(sqh)=$&half rise=1
meas tran trip_down find dh when v(sqh)=$&half fall=1
let trip_mid_mv = 1e3*(trip_up + trip_down)/2
let hyst_mv = 1e3*(trip_up - trip_down)
print trip_mid_mv hyst_mv

* duty of ckosc over seven periods from 3 us, percent
meas tran crise when v(cks)=$&halfd rise=1 td=3u
meas tran clast when v(cks)=$&halfd rise=8 td=3u
meas tran flast when v(cks)=$&halfd fall=8 td=$&crise
let period = (clast - crise)/7
let duty_pct = 100*(flast - crise - 7*period)/period
print duty_pct
.endc
.end
