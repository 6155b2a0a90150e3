Servo release after the enable edge
.include circuits/servo.spice
.include circuits/bias.spice
.include circuits/refgen.spice
.options method=gear reltol=1e-4 rshunt=1e12
.param tedge=3u

* bias, refgen and the gain cells' nb diodes
Xbias en iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
XMNCF ibias_cf ibias_cf 0 0 sg13_hv_nmos w=4u l=2u
XMNBC ibias_bc ibias_bc 0 0 sg13_hv_nmos w=4u l=2u
RAGC ibias_agc 0 100k
RDAC ibias_dac 0 100k
RSET1 iset1 0 10k
RSET2 iset2 0 10k
CVCM vcm 0 1p

* one servo around the plant, no offset
XDUT ina inb z vcm ibias_bc vdd 0 servo
Rplant z vcm 60k
Eplus inb plus z vcm 0.5
Eminus ina minus z vcm -0.5
Voffset plus vcm dc 0
Vbase minus vcm 0

* supply, references and the enable edge
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k
Ven en_source 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd})
Ren en_source en 1k

.control
set wr_singlescale
set wr_vecnames
tran 10n 20u
let iz_ua = 1e6*(v(z) - v(vcm))/60e3
let dvcm = v(vcm) - 1.35
meas tran vcm_final find v(vcm) at=19u
let vcm_err = abs(v(vcm) - vcm_final)
meas tran vcm_settled_us when vcm_err = 5m fall=last
* release: off through 2.2 V, and what z takes meanwhile
meas tran off_release when v(xdut.off) = 2.2 fall=1
meas tran off_low when v(xdut.off) = 1.35 fall=1
meas tran iz_peak_ua max iz_ua
meas tran iz_min_ua min iz_ua
meas tran a_min min v(xdut.a) from=3.1u
meas tran a_max max v(xdut.a) from=3.1u
wrdata release.dat v(vcm) v(xdut.off) v(xdut.a) v(xdut.g) iz_ua
.endc
.end
