* Oscillator core

.subckt core p1 z1 p2 z2 r1 r2 outip outin outqp outqn vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset1 iset2 ibias_cf ibias_bc vctl vdd vss

* integrator 1, lossless
Xint1 p1 z1 outip outin vcm ib1o ib1b0 ib1b1 ib1b2 ib1b3 ib1b4 iset1 ibias_cf vdd vss cfdoba

* integrator 2 with the negative conductance
Xint2 p2 z2 w2 outqp outqn vcm ib2o ib2b0 ib2b1 ib2b2 ib2b3 ib2b4 iset2 ibias_bc vctl vdd vss bcva

* C1 and C2, 4 + 4 units of 0.556 pF
* Each side has about 0.2 pF of its own wiring and gain-cell load in the
* drawn core, so the units are smaller than 2.5 pF / 4.
* Units are interleaved in layout so that C1 and C2 track. Top plates face z,
* because the bottom plate carries the larger parasitic to substrate.
XC1A z1 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC1B z1 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC1C z1 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC1D z1 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC2A z2 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC2B z2 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC2C z2 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF
XC2D z2 vss cap_cmim w=19.2u l=19.2u      ; 0.556 pF unit, four and the wiring make 2.4 pF

* R1 from the far end r1 to p1, 4 x 7.5 kOhm segments
* w = 1 um matches Rset in the bias block, so rppd's sheet value cancels in f0.
XR1A r1 r1a vss rppd w=1u l=28.92u b=0      ; 7.5 kOhm segment, w=1u as Rset
XR1B r1a r1b vss rppd w=1u l=28.92u b=0     ; 7.5 kOhm segment, w=1u as Rset
XR1C r1b r1c vss rppd w=1u l=28.92u b=0     ; 7.5 kOhm segment, w=1u as Rset
XR1D r1c p1 vss rppd w=1u l=28.92u b=0      ; 7.5 kOhm segment, w=1u as Rset

* lead capacitor across R1
* Its zero at 1/(2 pi R1 C) leads integrator 1 by about 3.1 deg at 2 MHz and
* takes back most of the drawn gain cells' delay, whose diode nodes carry
* about 100 fF of wiring each. It tracks cap_cmim and rppd, not the
* transistors, so the corners keep the delay's spread.
XCLEAD r1 p1 cap_cmim w=9.75u l=9.75u             ; about 144 fF, 3.1 deg of lead at 2 MHz

* R2 from the far end r2 to p2
XR2A r2 r2a vss rppd w=1u l=28.92u b=0      ; 7.5 kOhm segment, w=1u as Rset
XR2B r2a r2b vss rppd w=1u l=28.92u b=0     ; 7.5 kOhm segment, w=1u as Rset
XR2C r2b r2c vss rppd w=1u l=28.92u b=0     ; 7.5 kOhm segment, w=1u as Rset
XR2D r2c p2 vss rppd w=1u l=28.92u b=0      ; 7.5 kOhm segment, w=1u as Rset

* R3 from w2 to z2
XR3A w2 r3a vss rppd w=1u l=28.92u b=0      ; 7.5 kOhm segment, w=1u as Rset
XR3B r3a r3b vss rppd w=1u l=28.92u b=0     ; 7.5 kOhm segment, w=1u as Rset
XR3C r3b r3c vss rppd w=1u l=28.92u b=0     ; 7.5 kOhm segment, w=1u as Rset
XR3D r3c z2 vss rppd w=1u l=28.92u b=0      ; 7.5 kOhm segment, w=1u as Rset

* offset servos, each sensing one pair and correcting at the other integrator's z
* A current into z2 sets the I pair's DC level and a current into z1 the Q
* pair's, because each integrator's input offset comes out at the other's
* output. The inputs are crossed so that both loops are negative.
Xservo_i outin outip z2 vcm ibias_bc vdd vss servo
Xservo_q outqp outqn z1 vcm ibias_cf vdd vss servo

* z1 copy of the A2 stage's load on z2
Xdummy z1 vcm ibias_cf vdd vss a2dummy

.ends core
