* SPRY-QUADRATURE top level

.subckt quadrature vdd vss en code4 code3 code2 code1 code0 iref vref outip outin outqp outqn vcm

* bias, references and trim DAC
Xbias en iref vref iset1 iset2 ibias_cf ibias_bc ibias_agc ibias_dac ibias_ref vdd vss bias
Xrefgen vref vcm vcmp vcmn ibias_ref vdd vss refgen
Xdac code4 code3 code2 code1 code0 ibias_dac ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 vdd vss dac

* loop, closed through R1 at z2 and R2 at outin
Xcore p1 z1 p2 z2 z2 outin outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd vss core

* amplitude control
Xagc outip outin outqp outqn vcmp vcmn vcm en vctl ibias_agc vdd vss agc

* estimated loads of the top-level routes from the core to the AGC and the pins
* The core's own wiring comes with its extracted netlist.
CWIP outip vss 50f
CWIN outin vss 50f
CWQP outqp vss 50f
CWQN outqn vss 50f

.ends quadrature
