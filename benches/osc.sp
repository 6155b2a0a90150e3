SPRY-QUADRATURE whole circuit from the enable edge
.include circuits/cgcf.spice
.include circuits/buffer.spice
.include circuits/cfdoba.spice
.include circuits/a2stage.spice
.include circuits/bcva.spice
.include circuits/servo.spice
.include circuits/core.spice
.include circuits/agc.spice
.include circuits/dac.spice
.include circuits/bias.spice
.include circuits/refgen.spice
.include circuits/quadrature.spice

.param code=16
.param tedge=3u
.param tstop={tedge+100u}
.param toff=1
.param ton=2
* rshunt puts 1 TOhm from every node to ground, 1e-5 of the conductance at z.
* Without it the first 11 us at the slow corner took 600 s of CPU, with it the
* first 6 us took 48 s.
.options method=gear reltol=1e-4 rshunt=1e12

* temperature and supply as run
Btemp run_temp 0 v=temper
Rtemp run_temp 0 1Meg

Xdut vdd 0 en code4 code3 code2 code1 code0 iref vref outip outin outqp outqn vcm quadrature

* supply and references
VDD vdd 0 {vdd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k

* enable low for 3 us, then a 2 ns edge through 1 kOhm
* toff and ton, past the run by default, drop en once more for a restart.
Ven en_source 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd} {toff} {vdd} {toff+2n} 0 {ton} 0 {ton+2n} {vdd})
Ren en_source en 1k

* trim code through 1 kOhm
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vc4 code4_source 0 pwl(0 0 2n {vdd*bit4})
Vc3 code3_source 0 pwl(0 0 2n {vdd*bit3})
Vc2 code2_source 0 pwl(0 0 2n {vdd*bit2})
Vc1 code1_source 0 pwl(0 0 2n {vdd*bit1})
Vc0 code0_source 0 pwl(0 0 2n {vdd*bit0})
Rc4 code4_source code4 1k
Rc3 code3_source code3 1k
Rc2 code2_source code2 1k
Rc1 code1_source code1 1k
Rc0 code0_source code0 1k

* next stage: 2 pF per output, 40 kOhm across each pair
CLIP outip 0 2p
CLIN outin 0 2p
CLQP outqp 0 2p
CLQN outqn 0 2p
RLI outip outin 40k
RLQ outqp outqn 40k

.tran 2n {tstop} 0 4n

.control
save v(run_temp) v(outip) v(outin) v(outqp) v(outqn) v(vcm) v(vdd) v(iref) i(vdd) i(vvref)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
let run_temp = v(run_temp)[0]
let run_vdd = v(vdd)[0]
print run_temp run_vdd
wrdata osc.dat v(outip) v(outin) v(outqp) v(outqn) v(vcm) v(vdd) v(iref) i(vdd) i(vvref)
.endc
.end
