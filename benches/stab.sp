SPRY-QUADRATURE loop gain of every feedback amplifier
.include circuits/buffer.spice
.include circuits/bias.spice
.include circuits/refgen.spice
.include circuits/servo.spice

* Every loop here closes on a gate, so the loop gain follows from the
* closed-loop response at the feedback node: T = H/(1 - H).

* supply and references
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref 0 dc 1.2 ac 1

* bias converter and refgen, vref stepped at AC
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
XMNISET1 iset1 iset1 0 0 sg13_hv_nmos w=6.6u l=2u
XMNISET2 iset2 iset2 0 0 sg13_hv_nmos w=6.6u l=2u
XMNCF ibias_cf ibias_cf 0 0 sg13_hv_nmos w=4u l=2u
XMNBC ibias_bc ibias_bc 0 0 sg13_hv_nmos w=4u l=2u
XMNAGC ibias_agc ibias_agc 0 0 sg13_hv_nmos w=4u l=2u
XMNDAC ibias_dac ibias_dac 0 0 sg13_hv_nmos w=4u l=2u

* output buffer with the cfdoba's loads, follower stepped at its input
Vcmb vcmb 0 1.35
Vin in 0 dc 1.35 ac 1
Xfollow in vcmb op on ibias_cf vdd 0 buffer
CLP op 0 2p
CLN on 0 2p
RLP op mid 20k
RLN on mid 20k
RR2 on vcmb 30k

* the same buffer, inverter stepped at its vcm input
Vcmi vcmi 0 dc 1.35 ac 1
Vin2 in2 0 1.35
Xinvert in2 vcmi op2 on2 ibias_bc vdd 0 buffer
CLP2 op2 0 2p
CLN2 on2 0 2p
RLP2 op2 mid2 20k
RLN2 on2 mid2 20k
RR22 on2 vcmb 30k

* offset servo with the oscillator's DC gain from z to the pair, 2 R/B = 60 kOhm
* Below f0 the loop turns a current into z into a pair offset of 2 R/B, so a
* resistor stands for it. The source in series with the sensed pair steps it.
Xservo sina sinb sz vcmb ibias_cf vdd 0 servo
Rplant sz vcmb 60k
Eplus sinb splus sz vcmb 0.5
Eminus sina sminus sz vcmb -0.5
Vservo splus vcmb dc 0 ac 1
Vsbase sminus vcmb 0



.control
save v(op) v(in) v(xinvert.x) v(vcmi) v(xbias.vr) v(vref) v(xrefgen.tap) v(sina) v(sinb)
op
print v(op) v(in) v(xbias.vr) v(xrefgen.tap) v(xinvert.x)
ac dec 50 10 1g
let follow_re = real(v(op)/v(in))
let follow_im = imag(v(op)/v(in))
let invert_re = real(v(xinvert.x)/v(vcmi))
let invert_im = imag(v(xinvert.x)/v(vcmi))
let convert_re = real(v(xbias.vr)/v(vref))
let convert_im = imag(v(xbias.vr)/v(vref))
let refgen_re = real(v(xrefgen.tap)/v(vref))
let refgen_im = imag(v(xrefgen.tap)/v(vref))
let servo_re = real(1 - (v(sinb) - v(sina)))
let servo_im = imag(1 - (v(sinb) - v(sina)))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stab.dat follow_re follow_im invert_re invert_im convert_re convert_im refgen_re refgen_im servo_re servo_im
.endc
.end
