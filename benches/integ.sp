SPRY-QUADRATURE integrator AC benches, quadrature relation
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


* bias, references and DAC at code 16, enabled
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
Xdac vdd 0 0 0 0 ibias_dac ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 vdd 0 dac
RAGC ibias_agc 0 100k

* one core for both integrators, joined or driven by switch resistors
Xcore p1 z1 p2 z2 r1 r2 outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd 0 core
RJOIN1 r1 z2 1e12
RJOIN2 r2 outin 1e12
RDRIVE1 r1 src1 1e12
RDRIVE2 r2 src2 1e12

* sources at vcm, so that the driven far end sits at the loop's own DC level
EHOLD hold 0 vcm 0 1
VSRC1 src1 hold dc 0 ac 1
VSRC2 src2 hold dc 0 ac 1

* z1 and z2 held at DC, open at 2 MHz (12 GOhm against about 15 MOhm of Rz)
LZ1 z1 hold 1k
LZ2 z2 hold 1k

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
Vvctl vctl 0 0.7

* next stage, and the AGC's rectifier gates as 4 x 20 fF
CLIP outip 0 2.02p
CLIN outin 0 2.02p
CLQP outqp 0 2.02p
CLQN outqn 0 2.02p
RLI outip outin 40k
RLQ outqp outqn 40k

.control
save v(outip) v(outin) v(outqp) v(outqn) v(z2) v(r1) v(r2)
set wr_singlescale
set wr_vecnames
option numdgt=9

* integrator 1: source at R1's far end, R2 joined to outin as in the loop
alter rdrive1 1e-3
alter rjoin2 1e-3
ac dec 200 1meg 4meg
let i_re = real((v(outip)-v(outin))/v(r1))
let i_im = imag((v(outip)-v(outin))/v(r1))
let h1_re = real(v(outin)/v(r1))
let h1_im = imag(v(outin)/v(r1))
wrdata integ1.dat i_re i_im h1_re h1_im
destroy all

* integrator 2: source at R2's far end, R1 joined to z2 as in the loop
alter rdrive1 1e12
alter rjoin2 1e12
alter rjoin1 1e-3
alter rdrive2 1e-3
ac dec 200 1meg 4meg
let q_re = real((v(outqp)-v(outqn))/v(z2))
let q_im = imag((v(outqp)-v(outqn))/v(z2))
let ya_re = real(v(r2)/v(z2))
let ya_im = imag(v(r2)/v(z2))
wrdata integ2a.dat q_re q_im ya_re ya_im
destroy all

* integrator 2 once more at the other A2
alter vvctl dc = 0.9
ac dec 200 1meg 4meg
let yb_re = real(v(r2)/v(z2))
let yb_im = imag(v(r2)/v(z2))
wrdata integ2b.dat yb_re yb_im
.endc
.end
