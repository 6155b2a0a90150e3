SPRY-QUADRATURE loop model, block benches of the AGC
.include circuits/agc.spice
.include circuits/bias.spice
.include circuits/refgen.spice
.options method=gear reltol=1e-4 rshunt=1e12

* temperature and supply as run
Btemp run_temp 0 v=temper
Rtemp run_temp 0 1Meg

* bias and references, enabled
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd 0 refgen
RISET1 iset1 0 50k
RISET2 iset2 0 50k
RCF ibias_cf 0 100k
RBC ibias_bc 0 100k
RDAC ibias_dac 0 100k

* outputs through the buffers' output resistance: two at vcm + x, two at vcm - x
Vx x 0 dc 0
EIP sip x vcm 0 1
EQP sqp x vcm 0 1
EIN sin 0 vcm x 1
EQN sqn 0 vcm x 1
RIP sip outip 100
RQP sqp outqp 100
RIN sin outin 100
RQN sqn outqn 100

* enable and the held control voltage
Xagc outip outin outqp outqn vcmp vcmn vcm en vctl ibias_agc vdd 0 agc
Ven en 0 {vdd}
Vvctl vctl_source 0 0.6
VHOLD vctl_source vctl_held dc 0
RHOLD vctl_held vctl 1e-3

* supply and references
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* references and the margin at zero amplitude
op
let run_temp = v(run_temp)
let run_vdd = v(vdd)
let vcm_v = v(vcm)
let vcmp_v = v(vcmp)
let vcmn_v = v(vcmn)
let margin_mv = 1000*(v(xagc.rp) - v(xagc.rs))
print run_temp run_vdd vcm_v vcmp_v vcmn_v margin_mv
destroy all

* rectifier, error OTA, attack and boost with vctl held below the clamp
dc vx 0 0.16 0.004
let rs = v(xagc.rs) - v(xagc.rp)
let rf = v(xagc.rf) - v(xagc.rp)
let i_vctl = i(vhold)
let v_loop = v(xagc.cz) - v(vctl)
wrdata rectifier.dat rs rf i_vctl v_loop
destroy all

* clamp at zero amplitude over vctl
dc vvctl 0.5 1.3 0.01
let rs = v(xagc.rs) - v(xagc.rp)
let rf = v(xagc.rf) - v(xagc.rp)
let vc = v(vctl)
wrdata clamp.dat vc rs rf
destroy all

* preset while en is low, vctl released
alter rhold 1e12
alter ven dc = 0
op
let preset_v = v(vctl)
print preset_v
.endc
.end
