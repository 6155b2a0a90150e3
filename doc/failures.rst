Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures are from the
schematic at tt unless a corner is named.

First gain cell too slow and not linear in ib
   The first cgcf lagged 10 deg from p to z at 2.5 MHz and its B grew about
   as the square root of ib. The signal crossed up to five high-impedance
   nodes (copy mirrors, gain-cell diodes, a two-stage output mirror) built
   from 1 um devices. The cell was rebuilt so that the NMOS push-pull current
   feeds its gain-cell diode directly and the PMOS one through a single
   cascoded mirror, and one pair half drives z directly. Each half now crosses
   two nodes of least-length devices, and the lag at 2.5 MHz is 0.71 deg
   (benches/review/cgcf_phase.sp). The square-root law remains (see the
   design review, case C1).

z offset current of microamperes
   The first cgcf put 1.6 to 5.5 uA of DC current out of z, because its copy
   mirrors ran at unequal Vds. In the loop a z offset current I moves the
   other integrator's DC level by I R/B, which the AGC then reads as
   amplitude. The copy into the second diode and the output mirror are now
   cascoded so that both sides see the same Vds, and the output device is
   0.8 % wider to null what is left. The offset is 0.14 uA at tt.

Gain not linear in the code and not steady over temperature
   The second cgcf followed about the square root of ib (12.4 % off the
   linear law over the codes) and its B fell about 20 % from -40 to 125 C,
   which left the drift rows at 5.3 to 14.6 % and the trim 4.3 % off at
   fast. The diodes carried the class-AB quiescent current, which NMOS
   against PMOS gate voltages set, and one pair took the tail of every code,
   so its current density moved with the code in moderate inversion. The
   diodes' common source is now fed from iset, J sources take the rest of
   the push-pull current, and the pair is split into the DAC's six groups,
   each on its own DAC output. B is 0.25 to 0.28 % off the linear law at
   tt, slow and fast, and moves 0.44 to 0.51 % from -40 to 125 C at each
   process corner (benches/review/blaw.sp and btemp.sp).

DAC reference cascodes out of saturation
   At the slow corner the cascodes of the DAC's reference units were 0.12 to
   0.19 V out of saturation (scripts/op_margin.py slow), because their gate
   came from stacked diodes that left the main devices a full Vsg. The
   cascode gate is now one dense PMOS diode that leaves the main devices
   about 0.2 V, and the NMOS cascode bias is fed forward from the ibias pin.
   Every DAC device is in saturation at slow and at the four crossings, and
   the outputs now reach 0.33 V below vdd, where the gain cells' tails sit.

DAC stuck off after the enable edge
   In the whole circuit ib1 and ib2 stayed near zero after en rose. The DAC's
   cascode bias loop (XMPG into the stacked diodes) has a stable all-off
   state, which a transient from en low finds, while the block bench started
   from a converged operating point and never saw it. A start-up inverter now
   pulls the PMOS reference down while the cascode gate is low, and draws
   nothing once it is up.

Loop latched with z1 at the lower rail
   After the enable edge z1 settled at 0.09 V and nothing oscillated. With op
   at the rail, the buffer's inverting output had to source the 40 kOhm pair
   load and R2 from a 30 uA current source, so outin stayed below p2. The
   current into p2 then held z2 low, and z2 held z1 low. The inverting
   output's source is now 50 uA, which puts outin above p2 even with op at
   the rail, so the loop pulls itself out.

Buffer follower with 33 deg of phase margin
   benches/stab.sp gave 33 deg for the follower with its 2 pF load. The
   Miller capacitor was doubled to 300 fF and the nulling resistor to 4 kOhm,
   which gives 60 deg.

Slow-corner runs seven times slower
   The whole circuit took 600 s of CPU for its first 11 us at the slow corner,
   about 55 s a microsecond against 8 s at tt. The operating point with en low fails at
   every corner and falls back to a transient one, and at -40 C the
   floating nodes of the disabled circuit made that start very stiff. The
   benches now run with rshunt = 1 TOhm, which brought the first 6 us at slow
   to 48 s. The gain cells and the DAC now detect a missing bias current
   and pull their bias nodes to the rails while en is low.

Block failures found on the block benches are kept with their blocks:
doc/notes/cfdoba.md, doc/notes/agc.md and doc/notes/bias.md.
