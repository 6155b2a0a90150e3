Buffer pair bench
.include circuits/buffer.spice

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 1.35
Ibias 0 nb 10u
XMNREF nb nb 0 0 sg13_hv_nmos w=4u l=2u

* input sine around vcm
Vin in 0 dc 1.35 ac 1 sin(1.35 0.1 2meg)
XDUT in vcm op on nb vdd 0 buffer

* product load: 2 pF each, 40 kOhm across the pair, R2 into vcm
Cp op 0 2p
Cn on 0 2p
Rp op mid 20k
Rn on mid 20k
R2 on vcm 30k

.options method=gear reltol=1e-4
.control
op
let idd_ua = -i(vdd)*1e6
print idd_ua
let off_op_mv = (v(op) - 1.35)*1e3
let off_on_mv = (v(on) - 1.35)*1e3
print off_op_mv off_on_mv
ac lin 1 2.5meg 2.5meg
let ph_op = 180/pi*cph(v(op))
let ph_on = 180/pi*cph(-v(on))
print ph_op ph_on
ac lin 1 1k 1k
let gain_op = mag(v(op))
let gain_on = -real(v(on))
print gain_op gain_on
tran 2n 3u 0 2n
fourier 2meg v(op) v(on)
.endc
.end
