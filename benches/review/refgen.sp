refgen review bench
.include circuits/refgen.spice
.options method=gear reltol=1e-4

* supplies, reference and bias
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref 0 1.2
IBIAS vdd ibias dc 10u pwl(0 0 2u 0 2.002u 10u)

* closed loop
XDUT vref vcm vcmp vcmn ibias vdd 0 refgen

* loop broken at the OTA input: DC closes through the inductor, the test signal enters through the capacitor
XLOOP vref fb tapl vcml vcmpl vcmnl ibiasl vddl 0 refgen_core
IBIASL vddl ibiasl 10u
LBRK tapl fb 1G
CBRK fb inj 1
VINJ inj 0 dc 0 ac 1

.control
echo "refgen: operating point"
op
let vcm_v = v(vcm)
let vcmp_v = v(vcmp)
let vcmn_v = v(vcmn)
print vcm_v vcmp_v vcmn_v
let vcm_ratio = v(vcm)/v(vref)
let vcmp_ratio = v(vcmp)/v(vref)
let vcmn_ratio = v(vcmn)/v(vref)
print vcm_ratio vcmp_ratio vcmn_ratio
let idd_ua = -i(vdd)*1e6
print idd_ua
let tail_v = v(xdut.xcore.tail)
let gate_v = v(xdut.xcore.gp)
print tail_v gate_v

echo "refgen: loop gain"
ac dec 40 10 1g
let tloop = -v(tapl)/v(fb)
let tmag = db(tloop)
let tph = 180*cph(tloop)/pi
meas ac ugf_hz when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
let dc_gain_db = tmag[0]
print dc_gain_db
let pm_deg = 180 + ph_ugf
print pm_deg

echo "refgen: start-up, ibias steps at 2 us"
tran 5n 20u
meas tran vcm_off find v(vcm) at=1.9u
meas tran vcm_final find v(vcm) at=20u
let vcm_err = abs(v(vcm) - vcm_final)
meas tran t_last when vcm_err=1m cross=last
let t_settle_us = (t_last - 2u)*1e6
print t_settle_us
.endc
.end
