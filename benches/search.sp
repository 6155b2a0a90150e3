SPRY-QUADRATURE trim search on transistors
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
.include circuits/squarer.spice
.include circuits/downshift.spice
.include circuits/upshift.spice
.include circuits/quadtrim.spice

.param tedge=3u
.param tstart={tedge+30u}
.param tstop={tedge+180u}
.options method=gear reltol=1e-4 rshunt=1e12

* temperature and supplies as run
Btemp run_temp 0 v=temper
Rtemp run_temp 0 1Meg

Xdut vdd vddd 0 en iref vref ckosc codel4 codel3 codel2 codel1 codel0 outip outin outqp outqn vcm quadtrim

* supplies and references
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
Iiref 0 iref dc 10u
Riref iref 0 20Meg
Vvref vref_source 0 1.2
Rvref vref_source vref 1k

* enable low for 3 us, then a 2 ns edge through 1 kOhm
Ven en_source 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd})
Ren en_source en 1k

* next stage: 2 pF per output, 40 kOhm across each pair
CLIP outip 0 2p
CLIN outin 0 2p
CLQP outqp 0 2p
CLQN outqn 0 2p
RLI outip outin 40k
RLQ outqp outqn 40k

* 16 MHz reference clock at vddd, 2 ns edges through 1 kOhm into the logic's clock pin
* The pin has no capacitor: 10 fF there made the solver step through every
* clock edge and doubled the run time, and the bridge reads the edge the same.
Vclk clk_source 0 pulse(0 {vddd} 0 2n 2n 29.25n 62.5n)
Rclk clk_source clk 1k

* reset released at 1 us, start raised 30 us after the enable edge, load held low
Vrst rst_source 0 pwl(0 0 1u 0 1.002u {vddd})
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 {tstart} 0 {tstart+2n} {vddd})
Rstart start_source start 1k
Vlow low 0 0

* logic inputs, threshold at half vddd
* The thresholds are equal, so a sampled edge never reads as unknown.
.model tologic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
Ain [clk rst_n ckosc start low low low low low low] [dclk drst dosc dstart dload dcode4 dcode3 dcode2 dcode1 dcode0] tologic
Cosc ckosc 0 5f

* trim search in Icarus, compiled into the run folder
.model search d_cosim simulation="ivlng" sim_args=["trim_search"] delay=200p
Alogic [dclk drst dosc dstart dload dcode4 dcode3 dcode2 dcode1 dcode0] [dl4 dl3 dl2 dl1 dl0 dbusy ddone dfault] search

* logic outputs: 200 ps edges through 1 kOhm, the code into the up-shifters
.model fromlogic dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=200p t_fall=200p
Aout [dl4 dl3 dl2 dl1 dl0 dbusy ddone dfault] [cs4 cs3 cs2 cs1 cs0 busy done fault] fromlogic
Rc4 cs4 codel4 1k
Rc3 cs3 codel3 1k
Rc2 cs2 codel2 1k
Rc1 cs1 codel1 1k
Rc0 cs0 codel0 1k

.tran 2n {tstop} 0 4n

.control
save v(run_temp) v(outip) v(outin) v(vdd) v(vddd) v(ckosc) v(codel4) v(codel3) v(codel2) v(codel1) v(codel0) v(busy) v(done) v(fault)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
let run_temp = v(run_temp)[0]
let run_vdd = v(vdd)[0]
let run_vddd = v(vddd)[0]
print run_temp run_vdd run_vddd
wrdata search.dat v(outip) v(outin) v(ckosc) v(codel4) v(codel3) v(codel2) v(codel1) v(codel0) v(busy) v(done) v(fault)
.endc
.end
