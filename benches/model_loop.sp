SPRY-QUADRATURE loop model from the enable edge
.include loop_parameters.spice

.param tedge=3u
.param tstop={tedge+45u}
.param kick=10m
.options method=gear reltol=1e-4

* common mode and enable
Vvcm vcm 0 {vcm}
Ven en 0 pwl(0 0 {tedge} 0 {tedge+2n} 1)

* integrator 1, lossless, from z2 through R1 and its lead capacitor
N1 p1 z1 outip outin vcm en integrator1
C1 z1 0 {c1}
R1 z2 p1 {r1}
CLEAD z2 p1 {clead}

* integrator 2 from outin through R2, with A2 back through R3
N2 p2 z2 outqp outqn vcm en integrator2
C2 z2 0 {c2}
R2 outin p2 {r2}
NA2 z2 w2 vctl vcm en gain2
R3 w2 z2 {r3}

* amplitude control
NAGC outip outin outqp outqn vcm en vctl control

* start from a step on z1, which stands for the disturbance of the enable edge
.ic v(z1)={vcm+kick}

.tran 2n {tstop} 0 4n

.control
save v(outip) v(outin) v(outqp) v(outqn) v(vctl) v(z1) v(z2) v(w2)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat v(outip) v(outin) v(outqp) v(outqn) v(vctl) v(z1) v(z2) v(w2)
.endc
.end
