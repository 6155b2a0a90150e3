Offset servo correction range
.include circuits/servo.spice
.include circuits/bias.spice

* vcm, z levels and pair common modes about vcm, from the need bench
.param vcm_level=1.35
.param dz1=0
.param dz2=0
.param cm_i=0
.param cm_q=0
.options method=gear reltol=1e-4 rshunt=1e12

* temperature and supply as run
Btemp run_temp 0 v=temper
Rtemp run_temp 0 1Meg

* bias, enabled, with the gain cells' 4u/2u nb diodes, and vcm as measured
* refgen is left out because with no load but gates its operating point can
* settle near 1.79 V in place of 1.35 V.
Xbias vdd iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd 0 bias
Vvcm vcm 0 {vcm_level}
RREF ibias_ref 0 100k
XMNCF ibias_cf ibias_cf 0 0 sg13_hv_nmos w=4u l=2u
XMNBC ibias_bc ibias_bc 0 0 sg13_hv_nmos w=4u l=2u
RAGC ibias_agc 0 100k
RDAC ibias_dac 0 100k
RSET1 iset1 0 10k
RSET2 iset2 0 10k

* each servo driven hard both ways, its output held at its z's level
* The pair sources sit about the pair's own common mode, and vdrive sets the
* difference seen across ina and inb.
Vdrive drive 0 dc 0.1
Ehalf half 0 drive 0 0.5
Eip ip vcm vol='cm_i + v(half)'
Ein in vcm vol='cm_i - v(half)'
Eqp qp vcm vol='cm_q + v(half)'
Eqn qn vcm vol='cm_q - v(half)'
Xservo_i ip in oi vcm ibias_bc vdd 0 servo
Xservo_q qp qn oq vcm ibias_cf vdd 0 servo
Ezi zi vcm vol='dz2'
Ezq zq vcm vol='dz1'
Vzi oi zi dc 0
Vzq oq zq dc 0

* supply and references
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k

.control
op
let run_temp = v(run_temp)
let run_vdd = v(vdd)
print run_temp run_vdd

* out of the servo into z, ina above inb and then below
dc vdrive -0.1 0.1 0.2
let source_i_ua = 1e6*i(vzi)[1]
let sink_i_ua = -1e6*i(vzi)[0]
let source_q_ua = 1e6*i(vzq)[1]
let sink_q_ua = -1e6*i(vzq)[0]
print source_i_ua sink_i_ua source_q_ua sink_q_ua
.endc
.end
