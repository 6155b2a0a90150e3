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

Reference cascodes out of saturation at the slow corner
   scripts/op_margin.py at slow put the diode-side cascodes of the bias
   block's 5 uA and iset references 0.17 to 0.19 V out of saturation. Their
   gate came from a main device and a cascode stacked as diodes at the same
   current density, which holds each main device's Vds at its own Vgs and
   leaves the cascode on the diode side with almost nothing. The stack is now
   one diode at five times the mains' current density, so each main device
   sits 0.13 to 0.24 V above its saturation voltage and every cascode keeps
   0.10 to 0.56 V of margin at tt, slow, fast and the crossings
   (benches/review/bias.sp). A diode at twenty times the density went the
   wrong way, because a weaker diode lowers the cascode gate and raises the
   mains' Vds.

Operating point with en low still falls back to a transient
   The disabled circuit's operating point fails in every stepping method.
   Run block by block with en low, every block converges alone, and so does
   the core with vcm from an ideal source, but the core and refgen together
   do not. ngspice named the cgcf's pset node (a diode line fed only by a
   switched-off mirror) and, once the servo was added, the servo's integrator
   nodes. The bias block now pulls each of its output lines to vss while en
   is low, and each servo holds its integrator, its follower and its z to vss
   while it has no bias. Both blocks then converge alone at any vcm, but the
   whole circuit still needs the transient operating point, which finishes
   without error. The gain cell's own diode lines are the next place to look.

Smaller output buffer raised its distortion
   With the buffer's tails at 6 uA and its output sources at 15 and 35 uA
   (68 uA in all against 102 uA), the buffer bench read 0.72 % of THD on op
   and 0.42 % on on with 100 mV at 2 MHz, against 0.19 % and 0.07 %. The
   class-A output stage then swings half its bias into the 2 pF and 40 kOhm
   load. The change was taken back, and the power is to come from the A2
   stage's local vcm copy instead.

Loop latched at -40 C and 3.6 V
   In the drift runs the whole circuit at tt, -40 C and 3.6 V settled with
   the I pair at -1.34 V and no oscillation, the slow process stopped with a
   timestep error there, and the fast process oscillated for less than two
   periods. The A2 stage had switched itself off. Its disable node dis is
   pulled down by XMEN (2.5 uA from nb) and up by XMEP, a 0.5u/20u PMOS with
   its gate at vss. Cold and at 3.6 V, XMEP carries 3.2 to 3.6 uA in
   saturation against 2.7 uA in XMEN, so dis rose to 2.0 to 2.3 V, XMS1 to
   XMS4 held lv near vss and w2 sat at 1.10 V. R3 then drew about 7 uA from
   z2 instead of cancelling the loss of integrator 2, the I servo ran to its
   limit and z1 stayed at 0.16 V (benches/osc.sp traced at tt/typ/-40/3.6).
   Even at tt, 27 C and 3.3 V XMEP carried 2.3 uA against 2.5 uA, and at ff,
   -40 C and 3.3 V dis already reached 1.6 V. The buffers, servos and bias
   lines read normally at -40 C and 3.6 V, the AGC bench gave 416 mVpp with
   39 mV of start-up margin, and vctl stayed between 0.82 and 0.93 V in the
   latched run. XMEP is now 0.5u/80u, under 1 uA at every corner, which
   leaves dis at 20 to 40 mV from -40 to 125 C and 3.0 to 3.6 V.
   benches/review/a2_op.sp now prints dis_v, 2.21 V before the change and
   0.04 V after it at tt/typ/-40/3.6. osc at -40 C and 3.6 V
   (scripts/spice_run, schematic core) now gives 1.933,
   1.706 and 2.217 MHz at tt, ss and ff, with 418 to 420 mVpp on I and t90 of
   13.5 to 21.7 us, and the drift row holds 0.03 to 2.32 % at all twelve
   conditions (signoff sim ... drift at tt, slow and fast, schematic core).

AGC limit cycle with the rebuilt A2 stage
   With the A2 stage of this revision and the first loop filter (8 pF, zero
   at 80 kHz, envelope filter at 330 kHz) the envelope swung between 20 and
   1600 mVpp at tt and fast with a period of 6 to 9 us, and at first did not
   start at all because the clamp lay below the settled vctl. The loop's
   crossover sat near its zero, for a phase margin near 30 deg. The clamp and
   preset were raised, the loop capacitor went to 24 pF, the envelope filter
   to 1 MHz and the attack onto the loop capacitor (doc/notes/agc.md).

Gain-cell delay in the whole circuit
   The rebuilt gain cell lags 0.96 to 1.35 deg at 2.5 MHz, and the whole
   circuit read 1.21 deg of phase error at tt and 1.71 deg at fast. A 40 fF
   cmim lead capacitor across R1 brings it to 0.39 and 0.93 deg.

Extracted core slow, low in frequency and out of balance
   The first extraction of the drawn core read 3.22 deg of phase error at
   tt in coreac, 1.554 MHz at the oscillation point and an I/Q ratio of
   1.145, where the schematic gave 0.40 deg, 1.915 MHz and 1.039. Runs with
   groups of the extracted capacitors left out showed three causes. Wiring
   inside the gain cells loaded the diode nodes d1 and d2 with about 200 fF
   each, which lagged each cell about 2 deg more at 2.5 MHz. z1 and z2
   carried 288 and 320 fF from full-height routing columns, against 40 fF
   budgeted, and the A2 stage's inner nodes coupled to each other and to
   w2. The gain-cell rows were rewired with local trunks and spare tracks
   beside the signal nets (about 110 fF left on d1 and d2, doc/notes/gain_layout.md),
   the top level became one horizontal rail bus between the two elements
   with vss between the signal rails (z1 137 fF, z2 146 fF), and the A2
   stage's and the servos' rows were reordered. What the wiring still adds
   is taken up in the circuit. The C1 and C2 units went from 20.4 to 19.6
   um squares, which left osc at 1.910 MHz at tt, 0.5 % inside the 1.9 MHz
   limit, and then to 19.2 um (1.966 MHz). The lead capacitor took three
   steps against integ's 30 mismatch samples, whose worst cases at slow and
   fast pull in opposite directions. With 123 fF the fast corner's worst
   sample read 2.26 deg, with 149 fF the slow corner's read -2.07 deg, and
   with 144 fF the worst are 1.01, 1.68 and 1.77 deg at tt, slow and fast.
   coreac then reads -0.35, -1.06 and 0.85 deg. All of these are
   ``signoff sim`` runs of integ, osc and coreac on the extracted core.

vcm pickup from the drawn core
   With the extracted core the 2 MHz component of vcm was 0.70 mV at tt and
   0.59 mV at fast in osc (``signoff sim``, before the top level was
   redrawn), over the 0.5 mV that the vcm_signal row allows.
   About 14 fF from z1 and z2 to vcm is left inside the gain cells and
   buffers, and vcm sits in the middle of refgen's string with one 10 pF
   unit. A second 10 pF unit halves the pickup (0.34 mV at tt and 0.37 mV
   at fast in the CI run), and refgen's phase margin goes from about 80 to
   61 to 68 deg (stab, schematic).

Extracted core three times slower to simulate
   One 100 us osc run at tt took 737 s with Magic's netlist (``signoff sim``
   with the machine loaded, before the gain cells were rewired), against
   218 s of CPU with the schematic (make benchmark), because Magic lists every one of the gain
   cells' 0.15 um fingers as its own transistor (1,026 in all). make layout
   now merges the fingers of each device into one multi-finger instance
   with their junction areas and perimeters summed (scripts/merge_fingers.py,
   260 instances), which signoff checks against the schematic. The same run
   then took 230 s under the same load, make benchmark gives 210 s of CPU
   on the final core, and coreac moves by 0.02 deg.

Opened loop latched in the noise bench
   With the rebuilt gain cell the pn bench's operating point had one pair
   near a rail, because it held vctl at 1.5 V and closed the loop at DC only
   through an inductor, so A2 above the oscillation condition latched it.
   z1 and z2 are now held at the loop's DC level through inductors, as in
   integ, and vctl is held at 0.8 V. The bench prints the pairs' DC levels,
   -0.57 and -0.56 mV at tt (``signoff sim ... pn``, extracted core).

Trim-search bench read the code one delta too early
   The routed netlist of the trim search failed three cases of the
   self-checking bench, each with the lower code of the final pair, while
   the RTL passed. The bench read code in the time step where busy fell, and
   in the zero-delay netlist code settles a few deltas after busy, so the
   bench saw the code from before the final step. A trace of the trial
   codes and stored counts was the same in the RTL and the netlist. The
   bench now reads its outputs at the next falling clk edge, the netlist
   passes it, and the flow runs both Icarus benches on the routed netlist.

Clock root of the trim search over its fanout limit
   With CTS_BUF_DISTANCE of 100 the clock tree's root buffer drove 16 leaf
   buffers, against Liberty's fanout limit of 8, and the flow's final report
   showed one fanout violation. With 40 the tree has a middle level, and the
   report shows none (``make flow``).

Density markers on the routed trim search
   The flow's KLayout deck flagged 15 markers on the routed block, one for
   each global density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1
   and 2, LBE), each over the whole 150 um die. These rules judge a chip
   with its fill, so the flow report prints them apart from the violation
   count. Every other rule of the deck is clean.

Trim search set a wrong code after one glitch on osc
   A single 70 ns pulse in the low half of a period, 10 us into a search
   at f16 = 1.95 MHz, was counted as a period, and the search returned
   code 16 (-2.50 %) with done high and fault low, where code 18 gives
   +0.45 %. A glitch at each microsecond of the search left 15 to 30 of 94
   positions beyond 2 % at f16 of 1.70 to 2.30 MHz, and a 6 us dropout,
   shorter than the 16 us time-out, gave code 17 (+4.05 %) at 2.05 MHz.
   Every synchronised rising edge was taken, and each count was used once.
   osc now changes level only after two equal samples, each counted period
   must lie within 2 clk cycles of the one before, the time-out is 3.9 us,
   and the final pair is counted again. A failed check starts the search
   once more and a second one sets fault. The self-checking bench runs 213
   glitch positions at three values of f16 and both dropouts, and each
   ends with done and a code that passes its pick rule (``signoff sim ...
   logic``, RTL).

Trim search ended with done on a dead oscillator
   With the core stopped and the comparator toggling on noise every trial
   read fast and the search ended with code 0, done high and fault low. An
   oscillator at 200 kHz saturated every count and ended with code 31 after
   923 us. No count was checked for plausibility. A count must now lie
   between 150 and 450 (3.41 to 1.14 MHz), and the period check rejects
   the noise, which after the two-sample filter reads near 2 MHz on
   average. In the bench 50 searches on comparator noise, osc held low or
   high and osc at 200 kHz each end with fault within 20 us.

Load held high overwrote the trim result
   With load raised during a search at f16 = 1.75 MHz and kept high, done
   rose for one clk cycle at the end of the search, then code became
   code_in and done fell. load acted as a level whenever no search ran.
   code now takes code_in once, on the synchronised rising edge of load,
   which also removes the path from a changing code_in into the code
   flip-flops while load stays high.

Reset test passed with the state register left out of reset
   The Icarus reset test on the RTL passed a version without the reset of
   the state register, because the case default sent the unknown state to
   IDLE and every output stayed known. Only the gate-level run of the flow
   caught it. The reset test now reads every internal register of the RTL
   in each sample, and that version gives 11 unknowns.

Squarer hysteresis twice the aim
   The first squarer (benches/review/trimio.sp at tt, schematic) had 75 mV
   of hysteresis and 60 ns of delay at 2 MHz, where about 30 mV was meant.
   Its cross-coupled loads were 1.5 times the diodes, which gives
   n UT ln(1.5) either way only in weak inversion, and the 4u/1u pair at
   1.25 uA a side runs nearer moderate inversion. The ratio is now 1.2, and
   the hysteresis is 35 to 45 mV over the corners with 49 to 56 ns of delay
   at 2 MHz (doc/notes/trim_io.md).

Block bench of the squarer without a start at slow
   benches/review/trimio.sp stopped at the slow corner with "Transient
   solution failed" before its first step, and every figure was empty,
   because the deck lacked the rshunt of the other benches. It now has
   rshunt=1e12 and starts at every corner.

Trim search run of an hour
   The first whole-circuit search at tt (benches/search.sp, extracted core)
   took 57 minutes of CPU for 153 us, against about 6 minutes for an osc run
   of that length. A 10 us run of the same deck took 200 s with the clock,
   69 s with the clock source held low and 124 s with the clock's 10 fF pin
   capacitor removed, because the solver stepped through every 2 ns edge of
   the 16 MHz clock on that capacitor. The clock pin now has no capacitor,
   and the search of 183 us with the revised logic takes 2829 s of CPU,
   still seven times the rate of osc because of the clock's breakpoints.
   The same run also failed its reading, because ngspice wrote one time
   point twice at a logic event, which the table reader refused. The search
   script now keeps the later sample of a repeated time point.

Loop model from the ideal relation 4 % high
   With R', C' and B from the model's block benches on the extracted core,
   f0 = sqrt(B1 B2 / (R1' R2' C1' C2')) / 2 pi gave 2.044 MHz at tt, where
   the whole circuit runs at 1.966 MHz. The inverting buffer that drives R2
   delays z1 by 12.6 deg at 2 MHz and each gain cell by about 3 deg, and
   the AGC cancels that phase with a negative conductance at z2, which
   lowers the frequency by the square root of its cosine. The A2 stage's own
   phase of 3.2 deg at A2 = 1.9 adds about 280 fF across C2 through R3.
   The model carries the delays of the gain cells and buffers and the phase
   of the A2 stage, and its parameters are taken where the measured loop
   oscillates. Its first runs on the schematic core had given 2.149 MHz for
   the same reason and for the 130 to 160 fF of wiring at each z that only
   the extracted core holds.

Verilog-A A2 stage stopped the loop run at 0.18 ns
   ngspice stopped with a time step too small on the vcm source as soon as
   the model's loop started. The A2 stage wrote its tauf dv/dt term into the
   voltage contribution of w, which OpenVAF's model does not solve. The term
   now comes from an internal node whose current contribution holds the
   derivative, and w's voltage contribution has no ddt.

Model frequency off at the ends of the code range
   With first-order lags for the gain cells and buffers, the model gave
   f(31)/f(16) = 1.2117 at tt, where the transistors give 1.2203, because a
   lag loses gain above its fitting frequency while the buffers' gain rises
   slightly. The lags are now all-pass delays with flat gain, and the model
   gives 1.2187 at code 31 and 0.7625 at code 0 (transistors 0.7619).

A2 phase from the stage's knee
   At -40 C the A2 points around the settled A2 were 1.03 and 1.90, and a
   line through them gave the A2 stage a negative time constant, which
   ngspice refused. The stage is slow near its knee. The slope of the phase
   now comes from the points with A2 of 1.5 or more, and the line is moved
   to pass through the measured phase at the settled A2.

B law on the extracted core at every code
   Each operating point of the extracted core at a new code needed gmin
   stepping (6 to 15 s at tt). Nodesets from code 16 made it slower, and a
   DC sweep that moved the code bits gradually took 2 s a point, because
   the DAC's bit inverters pass through their high-gain region. The b_law
   bench runs codes 0, 15, 16 and 31 as separate runs with a DC step at the
   far ends (37 s at tt), and make model-codes runs all 32 codes the same
   way, two at a time.

Attack trip at 1.2 of the target
   The attack comparator with a 6:5 mirror, as in the boost, tripped about
   12 mV above rp, at 1.2 of the settled amplitude. Its pair carries 1.2 uA
   a side for speed and runs in moderate inversion, where a 6:5 ratio is
   more than nUT ln 1.2. The mirror is now 11:10, and the trip lies at 1.07,
   1.10 and 1.14 of the settled amplitude at slow, tt and fast.

Hold released at once kicked the loop
   With transmission gates switched by an inverter, the release put the
   current that the hold carried (1.7 uA on z1 and 1.0 uA on z2 at tt) into
   the integrators as a step, and the envelope passed twice the target
   within 250 ns of the release (extracted core, 30 us runs). Most of the
   current comes from the offset servos, which start from their reset state
   at their full range. The switch gates then followed the timing ramp, so
   the hold faded over about 1 us. The block was dropped later, when the
   servos took over the hold (below).

Bounded attack too small or too large on vctl alone
   A 0.3 uA sink on vctl (75 mV through XRZ) did not stop the growth at tt,
   because the clamp sits about 130 mV above the settled vctl there, and the
   envelope reached 1.7 Vpp. A 0.6 uA sink collapsed the envelope on each
   trip and ran in a relay cycle at tt, and the loop stopped at slow
   (extracted core, 30 us runs). The attack now steps vctl with 0.42 uA and
   drains cz with a second 0.6 uA sink on the same trip.

Loop stopped at slow after the start-up hold
   At slow the hold fades 1.5 to 2 us after the edge, before vcm has
   settled, and the loop leaves with pair offsets near 150 mV. The
   rectifier reads the offsets as amplitude, so the attack and the error OTA
   drain cz to 0.28 V and the oscillation dies (extracted core, 100 us run).
   The separate hold block was then dropped. The servos themselves now hold
   their outputs at vcm and release them once vcm has settled, so the loop
   no longer starts against their full range, and the AGC waits for vcm
   before its attack and error OTA act (see below).

Burst of the enable edge from the servos' reset
   The first burst after the edge was the servos, not the references. Their
   reset held each integrator output at vss, so after the edge each servo
   sank its whole 1.2 uA out of its z while vcm and the bias came up, z1
   ran to 0.05 V and the I pair read -1.36 V from 3.6 to 6.2 us at tt,
   and the loop left the rails at about 1.7 Vpp (osc at tt on the extracted
   core, before the fix). The servo's reset now holds a, g and z at vcm,
   where its transconductor is balanced (doc/notes/servo.md).

No restart after a short en pulse
   With en low for 5 us from 40 us, the enlarged servo's release node
   recharged through XMPW alone (about 1 uA into 5.4 pF), vcm had fallen
   only to 0.55 to 0.83 V, and at the new edge the hold released at once.
   The integrators ran to the rails, I read -1.36 V, and no oscillation
   returned by 100 us at fast, then at slow once an NMOS pull-up had been
   tried, which lifts the node only to a threshold under vdd
   (scripts/en_toggle.py, schematic core). A bias detector (XMRP, XMRN)
   now drives a PMOS pull-up through an inverter, which lifts the node to
   vdd within about 1 us once the bias has gone. The restart reads 424.3
   mVpp at slow and 411.2 mVpp at fast against 432.4 and 424.8 before the
   drop.

Integrator phase under mismatch at slow after the servo grew
   With the enlarged servos the worst of integ's 30 samples at slow rose
   from 1.68 to 2.34 deg, over the 2 deg row, while tt and fast read 1.65
   deg, and slow sample 6 found no operating point in the integrator-2
   bench even with more gmin and source steps, more iterations or nodesets
   on the servos' release nodes (CI run of fac4298, extracted core). The
   nominal coreac moved only from 1.06 to 0.91 deg at slow. The cause is
   not traced yet, and the row stands in signoff/pending.

Relay attack in a limit cycle
   The attack of the first cut switched fixed sinks (0.42 uA on vctl and
   0.6 uA on cz) from a comparator. Each trip over-corrected, the envelope
   fell to about 0.45 of the target, the boost lifted it, and the loop
   cycled between 180 and 550 mVpp up to the end of 30 us runs at tt, slow
   and fast (schematic core). A second gain stage made the comparator
   switch in about 100 ns but did not stop the cycle. The attack is now
   proportional to the excess over the trip and bounded by its tail.

Attack on vctl alone held the envelope high
   With the proportional sink on vctl alone, the attack held vctl at its
   settled value while cz relaxed through the 250 kOhm zero resistor with
   its 6 us time constant, so the envelope stayed 10 to 15 % above its
   final value for about 20 us (schematic core, tt). A second sink of the
   same excess on cz drains the loop capacitor alongside, and the envelope
   was within 10 % by 12 to 15 us. Larger cz sinks (0.8 and 1.6 of the
   excess) collapsed the loop at slow after the first trip.

False attack while vcm rises
   While vcm rises after the edge the output pairs swing apart by up to
   0.4 V, the rectifier reads that as amplitude, and the error OTA and the
   attack drained vctl and cz to 0.66 V at tt and 0.41 V at fast, so the
   loop started only 15 to 20 us later (schematic core, 30 us runs). A
   start wait (a bias current discharging 1.35 pF from vdd) now holds the
   preset on vctl and cz and keeps the attack's tail off for about 3 us.

Preset released onto a collapsing node
   The first start wait switched the preset's feed (XMSP) off through an
   ordinary inverter, which flipped before the NMOS switches onto vctl and
   cz had opened, so both were pulled towards vss by about 6 uA at the end
   of the wait. The inverter is now skewed (weak PMOS, strong NMOS) so that
   it flips only once wt is near 1 V, after the switches have opened.

Start-up envelope still above 1.5 of its final value
   Three designs were run for the peak and dip aims (at most 1.5 times the
   final value, no dip under 0.8): a start-up block holding z1 and z2 with
   a relay attack (peak 1.57 and dip 0.63 at tt, no start at slow), the
   servos' neutral start with the relay attack (limit cycle, above), and
   the servos' neutral start with the proportional attack and the start
   wait of this revision. The last gives a peak of 1.98, 1.57 and 2.12 and
   a dip of 1.00, 0.29 and 0.98 at tt, slow and fast, with t90 of 23.0,
   20.1 and 24.2 us (extracted core, CI run of fac4298). Releasing the servos'
   hold puts the need current that the hold carried into the integrators,
   so the envelope passes twice its final value within two periods, before
   the attack acts. A faster start wait (0.9 and 0.6 pF in place of
   1.35 pF) left the peak at 1.59 to 2.04 and cut the dip at tt to 0.23,
   and four preset copies in place of five raised the first envelope to
   2.1 times final at tt (schematic core, 30 us). Both aims stay open in
   signoff/pending.

Offset servo out of range
   At ff/bcs/125/3.0 the Q pair kept 19.2 mV, and at a cold skewed corner
   at its trimmed code 124 mV, with the Q amplitude at 335 mVpp and 4.4 %
   THD (osc, extracted core). Each servo can source or sink about 1.25 uA
   (its XMT3 tail), 0.92 uA at 125 C and 3.0 V. The servo range bench
   (make servo-range, schematic) shows that the current each servo must
   cancel at its z reaches +3.74 uA at fs/typ/-40/3.6 at code 31 for the Q
   pair's servo at z1, and that mismatch alone spreads it by 0.94 to
   1.22 uA at 1 sigma, five times the gain cell's own 0.2 uA that the
   servo was sized for. The extra spread comes from the input offset of
   each gain cell's p node and of the buffers, which R1 and R2 turn into
   current at z (10 mV is 0.33 uA). A whole-circuit run at tt with
   mismatch seed 4 (schematic), whose need is 2.87 uA at z1, kept 100.4 mV
   on the Q pair, 291 mVpp of Q amplitude and 2.24 % THD. The pair_offset
   row did not see this, because its bench closes the servo around a
   resistor with a 40 mV source. The range must be at least 14.1 uA,
   twice the worst need plus three sigma (doc/notes/servo.md). The servo
   now mirrors a 5 uA pair 1:4 into z through cascodes on vcm, and holds
   a, g and z at vcm until vcm has settled. Its least range is 18.94 uA
   (ss/typ/125/3.0) and the ratios are 4.08 and 2.68 (scripts/servo_range.py
   2 30, schematic), and the rows servo_range_i and servo_range_q hold the
   ratio at tt, slow and fast.

Servo loss from a long integrator pair
   The first servo sized for range (a 20 uA tail, XM1 and XM2 1u/40u, 8 pF)
   put 0.15 deg of loss on the integrator at slow, where the first servo
   put 0.047 deg. Below its crossing the loss grows with the crossover, but
   a long pair also couples the 2 MHz pair voltage into a through its gate
   capacitance, 90 deg ahead of its gm, and that part is not turned away
   by the follower's pole. In otherwise equal servos with 8.1 pF, XM1 and
   XM2 at 1u/32u gave 3.8 mdeg of loss per kHz of crossover against 3.0
   at 1u/24u (servo.sp, tt, schematic). The pair stays at 1u/24u, the integrator's gm is cut
   by its tail (0.09 uA), and its capacitor is 9.4 pF.

Servo released before vcm had settled
   With the switches on a, g and z returned to vcm and off discharged from
   the enable edge, the servo let go while vcm was still rising at slow:
   a stayed at 1.15 V against vcm at 1.35 V, g 130 mV under vcm, and the
   servo sank 7.2 uA from z for several microseconds
   (benches/review/servo_release.sp, schematic). Off could only start to
   fall once vcm passed the threshold of a new device in series with its
   sink (XMNV), and the switches were widened to 1 um so that they hold a
   and g at vcm until off falls near vcm plus a threshold. At slow the
   release now comes about 1 us after vcm has settled within 5 mV, and
   z takes at most 0.56 uA (doc/notes/servo.md).

Two release capacitors missing in the drawn servo
   With XCOB to XCOD in a row of their own above a row that ended in
   XCOA, Magic reported that XCOB and XCOC would end up on top of
   identical copies of themselves and dropped them, and LVS found 1800
   um2 of cmim on off against 3600 um2 in the schematic. The cause was not
   traced further. The capacitor rows were reordered so that XCOA to XCOD
   follow the integrator units, and LVS matches.

Servo tail too narrow for Metal1 rules
   XMT1 drawn at 0.3u/4u gave Metal1 area (M1.d) and space (M1.b) errors at
   its source and drain contacts, two in each servo. It is now 0.5u/6.5u,
   the same ratio, and DRC is clean.

Servo range row that read no netlist of signoff
   The first servorange bench ran the need and range decks with every
   block's schematic, and signoff voided its figures because the command
   never read $SIGNOFF_NETLIST. The decks now take signoff's dac, bias and
   refgen from that netlist, and the schematic core, which the need bench
   must open, from circuits/.

Opened servo loop with no operating point
   The first need bench replaced each servo with a 0.1 S transconductance
   from its pair into its z. With both loops closed through the gain cells
   at that gain, the operating point failed in gmin and source stepping
   and then in the transient fallback (timestep too small at the DAC). The
   bench now holds z1 and z2 about vcm with voltage sources on a 3 x 3
   grid, fits each pair difference and each holding current as a plane in
   the two z levels, and reads the currents where both pairs read zero.
   Every block is linear over the +/-20 mV grid to a few nanoamperes.

refgen at 1.79 V with gate loads only
   The first range bench took vcm from refgen, whose only loads there were
   the servos' gates. At fs/typ/125/3.0 its operating point settled with
   vcm at 1.79 V, which put the servo's XMT3 out of saturation, and a
   candidate servo with a 20 uA tail read 6.5 uA of range. In the whole circuit and in the need
   bench vcm sits at 1.350 V at every condition. The range bench now sets
   vcm from a source at the level that the need bench measured.

Block failures found on the block benches are kept with their blocks:
doc/notes/cfdoba.md, doc/notes/agc.md, doc/notes/a2stage.md and doc/notes/bias.md.
