SPRY-QUADRATURE loop model, block benches of the core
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

.param code=16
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

* the loop opened at z1 and z2, each held at vcm by a source that also drives it
* R1 and R2 are joined as in the loop, through sources that read their currents.
Xcore p1 z1 p2 z2 r1 r2 outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd 0 core
EHOLD hold 0 vcm 0 1
VZ1 z1 hold dc 0 ac 0
VZ2 z2 hold dc 0 ac 0
VJOIN1 z2 r1 dc 0
VJOIN2 outin r2 dc 0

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

* kit passives of the core's and the AGC's sizes, each on its own source
VPR pr 0 dc 0 ac 1
XPR1 pr pr1 0 rppd w=1u l=28.92u b=0
XPR2 pr1 pr2 0 rppd w=1u l=28.92u b=0
XPR3 pr2 pr3 0 rppd w=1u l=28.92u b=0
XPR4 pr3 prend 0 rppd w=1u l=28.92u b=0
RPRE prend 0 1e-3
VPC pc 0 dc 0 ac 1
XPC pc 0 cap_cmim w=19.2u l=19.2u
VPL pl 0 dc 0 ac 1
XPL pl 0 cap_cmim w=9.75u l=9.75u
VPRF prf 0 dc 0 ac 1
XPRF prf 0 0 rppd w=0.5u l=100u b=0
VPCF pcf 0 dc 0 ac 1
XPCF pcf 0 cap_cmim w=45u l=45u
VPRZ prz 0 dc 0 ac 1
XPRZ prz 0 0 rppd w=0.5u l=480u b=0
VPCL pcl 0 dc 0 ac 1
XPCL pcl 0 cap_cmim w=126u l=126u

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* operating point and references
op
let run_temp = v(run_temp)
let run_vdd = v(vdd)
let vcm_v = v(vcm)
let vcmp_v = v(vcmp)
let vcmn_v = v(vcmn)
print run_temp run_vdd vcm_v vcmp_v vcmn_v
destroy all

* z1 driven: integrator 1's output, the buffers, and integrator 2's input through R2
alter vz1 ac = 1
ac dec 20 10k 4meg
wrdata drive_z1.dat v(vcm) v(z1) i(vz1) v(outip) v(outin) v(r2) v(p2) i(vjoin2) i(vz2) i(vpr) i(vprf) i(vprz) i(vpc) i(vpl) i(vpcf) i(vpcl)
destroy all

* z2 driven: integrator 2's output with R1 joined, the A2 stage, and integrator 1's input
alter vz1 ac = 0
alter vz2 ac = 1
ac dec 20 10k 4meg
wrdata drive_z2.dat v(vcm) v(z2) i(vz2) v(xcore.w2) v(outqp) v(outqn) v(r1) v(p1) i(vjoin1) i(vz1)
destroy all

* A2 over vctl at 2 MHz
foreach vc 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alter vvctl dc = $vc
  ac lin 1 2meg 2meg
  let a2 = (v(xcore.w2) - v(vcm))/(v(z2) - v(vcm))
  let y2 = -i(vz2)/(v(z2) - v(vcm))
  let a2_re = real(a2)
  let a2_im = imag(a2)
  let y2_re = real(y2)
  let y2_im = imag(y2)
  echo "a2_point $vc $&a2_re $&a2_im $&y2_re $&y2_im"
  destroy all
end

* A2 limiting, DC transfer from z2 to w2, each side swept out from vcm
alter vz2 ac = 0
foreach vc 0.7 0.9 1.2
  alter vvctl dc = $vc
  dc vz2 0 0.4 0.05
  let zin = v(z2) - v(vcm)
  let win = v(xcore.w2) - v(vcm)
  wrdata limit_up_{$vc}.dat zin win
  destroy all
  dc vz2 0 -0.4 -0.05
  let zin = v(z2) - v(vcm)
  let win = v(xcore.w2) - v(vcm)
  wrdata limit_down_{$vc}.dat zin win
  destroy all
end
.endc
.end
