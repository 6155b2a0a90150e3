SPRY-QUADRATURE open-loop noise and Leeson estimate
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
.include circuits/a2stage.spice
.include circuits/bcva.spice
.include circuits/servo.spice
.include circuits/core.spice
.include circuits/dac.spice
.include circuits/bias.spice
.include circuits/refgen.spice

* vctl held near where the AGC settles
.param vctl_hold=0.8

* bias, references and DAC at code 16, enabled
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
Xdac vdd 0 0 0 0 ibias_dac ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 vdd 0 dac
RAGC ibias_agc 0 100k

* loop opened at r2
* r2 takes its DC level from outin through LOPEN, and z1 and z2 are held at
* the loop's DC level through inductors, so the opened loop cannot latch with
* vctl held; at AC the source drives r2 alone.
Xcore p1 z1 p2 z2 z2 r2 outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd 0 core
LOPEN outin r2 1k
EHOLD hold 0 vcm 0 1
LZ1 z1 hold 1k
LZ2 z2 hold 1k
CSRC src r2 1
VSRC src 0 dc 0 ac 1

* R2's AC load that outin gives up when the loop is opened
RR2 outin r2load 30k
CR2 r2load 0 1

* top-level routes from the core to the AGC and the pins, not drawn
CWIP outip 0 50f
CWIN outin 0 50f
CWQP outqp 0 50f
CWQN outqn 0 50f

* supply, references, AGC output held
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref 0 1.2
Vvctl vctl 0 {vctl_hold}

* next stage
CLIP outip 0 2p
CLIN outin 0 2p
CLQP outqp 0 2p
CLQN outqn 0 2p
RLI outip outin 40k
RLQ outqp outqn 40k

.noise v(outip,outin) VSRC lin 1 2Meg 2Meg 1

.control
run

* I output, and the DC point that it was taken at
let spot_i_nv = 1e9*onoise_spectrum
print spot_i_nv

* Leeson estimate with Q = 1, f0 = 2 MHz, 100 kHz offset, 400 mVpp carrier
let carrier = 0.2
let leeson = 1 + (2e6/(2*1*100e3))^2
let l100k_dbc = 10*log10((onoise_spectrum/carrier)^2*leeson)
print l100k_dbc

* Q output
noise v(outqp,outqn) VSRC lin 1 2Meg 2Meg
let spot_q_nv = 1e9*onoise_spectrum
print spot_q_nv

* DC point that the noise was taken at
op
let pair_i_mv = 1e3*(v(outip) - v(outin))
let pair_q_mv = 1e3*(v(outqp) - v(outqn))
print pair_i_mv pair_q_mv
.endc
.end
