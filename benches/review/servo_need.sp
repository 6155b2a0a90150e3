Offset servo need with each servo opened
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
.include circuits/a2stage.spice
.include circuits/bcva.spice
.include circuits/core.spice
.include circuits/dac.spice
.include circuits/bias.spice
.include circuits/refgen.spice

.param code=16
.param vctl=0.8
.param vctl_low=0.4
.param vctl_high=1.2
.param vctl_step=0.01
.csparam vctl_low={vctl_low}
.csparam vctl_high={vctl_high}
.csparam vctl_step={vctl_step}
.options method=gear reltol=1e-4 rshunt=1e12

* each servo opened
* The bench holds z1 and z2 instead, and the current that holds a z where
* its pair reads no DC difference is the current that the servo must deliver.
.subckt servo ina inb out vcm nb vdd vss
.ends servo

* temperature and supply as run
Btemp run_temp 0 v=temper
Rtemp run_temp 0 1Meg

* bias, references and DAC, enabled
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
Xdac code4 code3 code2 code1 code0 ibias_dac ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 vdd 0 dac
RAGC ibias_agc 0 100k

* trim code through 1 kOhm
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

* loop closed as in quadrature, z1 and z2 held about vcm, vctl held
Xcore p1 z1 p2 z2 z2 outin outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd 0 core
EHOLD hold 0 vcm 0 1
VZ1 z1 hold dc 0
VZ2 z2 hold dc 0
Vvctl vctl_source 0 {vctl}
Rvctl vctl_source vctl 1k

* top-level routes, not drawn
CWIP outip 0 50f
CWIN outin 0 50f
CWQP outqp 0 50f
CWQN outqn 0 50f

* supply and references
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k

* next stage, and the AGC's rectifier gates as 4 x 20 fF
CLIP outip 0 2.02p
CLIN outin 0 2.02p
CLQP outqp 0 2.02p
CLQN outqn 0 2.02p
RLI outip outin 40k
RLQ outqp outqn 40k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let run_temp = v(run_temp)
let run_vdd = v(vdd)
print run_temp run_vdd

* settled vctl, where the DC conductances at z1 and z2 add to zero
* The AGC cancels the loss of both integrators, so with equal C1 and C2 it
* settles near the vctl at which the conductance at z2 is minus that at z1.
dc vz1 -0.01 0.01 0.02
let g_z1 = (i(vz1)[0] - i(vz1)[1])/0.02
dc vvctl $&vctl_low $&vctl_high $&vctl_step
let base = i(vz2)
alter vz2 dc = 0.01
dc vvctl $&vctl_low $&vctl_high $&vctl_step
let g_sum = (dc2.base - i(vz2))/0.01 + dc1.g_z1
meas dc vctl_settled find v-sweep when g_sum=0 cross=1
alter vz2 dc = 0
alter vvctl dc = vctl_settled

* pair differences and holding currents over a grid of z1 and z2
dc vz1 -0.02 0.02 0.02 vz2 -0.02 0.02 0.02
let dz1 = v(z1) - v(vcm)
let dz2 = v(z2) - v(vcm)
let pair_i = v(outip) - v(outin)
let pair_q = v(outqp) - v(outqn)
let cm_i = (v(outip) + v(outin))/2 - v(vcm)
let cm_q = (v(outqp) + v(outqn))/2 - v(vcm)
let into_z1 = -i(vz1)
let into_z2 = -i(vz2)
let vctl_run = v(vctl)
let vcm_run = v(vcm)
wrdata need.dat dz1 dz2 pair_i pair_q cm_i cm_q into_z1 into_z2 vctl_run vcm_run
.endc
.end
