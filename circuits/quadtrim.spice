* SPRY-QUADRATURE with its trim-search interface

.subckt quadtrim vdd vddd vss en iref vref ckosc codel4 codel3 codel2 codel1 codel0 outip outin outqp outqn vcm

* oscillator
Xquad vdd vss en code4 code3 code2 code1 code0 iref vref outip outin outqp outqn vcm quadrature

* I output squared at vdd, biased from the iref diode, then shifted down to vddd
Xsquarer outip outin square en iref vdd vss squarer
Xdown square ckosc vdd vddd vss downshift

* code bits from vddd up to vdd
Xup4 codel4 code4 vdd vddd vss upshift
Xup3 codel3 code3 vdd vddd vss upshift
Xup2 codel2 code2 vdd vddd vss upshift
Xup1 codel1 code1 vdd vddd vss upshift
Xup0 codel0 code0 vdd vddd vss upshift

* estimated loads of the routes from the squarer to the down-shifter and from
* the up-shifters to the DAC
CWSQ square vss 20f
CWC4 code4 vss 20f
CWC3 code3 vss 20f
CWC2 code2 vss 20f
CWC1 code1 vss 20f
CWC0 code0 vss 20f

.ends quadtrim
