SPRY-QUADRATURE B law of both integrators over the codes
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

.options method=gear reltol=1e-4 rshunt=1e12

* temperature and supply as run
Btemp run_temp 0 v=temper
Rtemp run_temp 0 1Meg

* bias, references and DAC, enabled
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
Xdac code4 code3 code2 code1 code0 ibias_dac ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 vdd 0 dac
RAGC ibias_agc 0 100k

* trim code through 1 kOhm
.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vc4 code4_source 0 {vdd*bit4}
Vc3 code3_source 0 {vdd*bit3}
Vc2 code2_source 0 {vdd*bit2}
Vc1 code1_source 0 {vdd*bit1}
Vc0 code0_source 0 {vdd*bit0}
Rc4 code4_source code4 1k
Rc3 code3_source code3 1k
Rc2 code2_source code2 1k
Rc1 code1_source code1 1k
Rc0 code0_source code0 1k

* both integrators driven at their far ends, z1 and z2 held at vcm
* B is the step of the z current over that of the input current as the far
* ends move from vcm - 10 mV to vcm + 10 mV.
Xcore p1 z1 p2 z2 r1 r2 outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd 0 core
EHOLD hold 0 vcm 0 1
VZ1 z1 hold dc 0
VZ2 z2 hold dc 0
VR1 r1 hold dc 0
VR2 r2 hold dc 0

* top-level routes from the core to the AGC and the pins, not drawn
CWIP outip 0 50f
CWIN outin 0 50f
CWQP outqp 0 50f
CWQN outqn 0 50f

* supply, references, AGC output held
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k
Vvctl vctl_source 0 0.8
Rvctl vctl_source vctl 1k

* next stage, and the AGC's rectifier gates as 4 x 20 fF
CLIP outip 0 2.02p
CLIN outin 0 2.02p
CLQP outqp 0 2.02p
CLQN outqn 0 2.02p
RLI outip outin 40k
RLQ outqp outqn 40k

.control
dc vr1 -0.01 0.01 0.02 vr2 -0.01 0.01 0.02
let run_temp = v(run_temp)[0]
let run_vdd = v(vdd)[0]
print run_temp run_vdd

* steps of integrator 1 with R2's end low, of integrator 2 with R1's end low
let b1_low = (i(vz1)[1] - i(vz1)[0])/(i(vr1)[0] - i(vr1)[1])
let b2_low = (i(vz2)[2] - i(vz2)[0])/(i(vr2)[0] - i(vr2)[2])
print b1_low b2_low
.endc
.end
