Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
(findings R1 to R9), and once more by reading the plan and the specification
(cases C1 to C4). The first cut's sign-off run and runs at three crossings
gave findings D1 to D8, a reviewer of the revised plan added E1 to E4, and
building and drawing the revision gave F1 to F3. A review of the trim-search
logic gave G1 to G8, and a review of the drawn core gave H1 to H14 and J1 to
J5, of which the start-up, the servo's range and the agc rows are answered
here. Each row gives the failing
case, its severity, the fix and the test or run that covers it. In the first
two tables, results are those of the first cut's schematic at tt, in the runs
named in the last column, unless a corner, a later row or the extracted core
is named. Corner results of
the binding rows are in the sign-off report (``signoff run``), and the rows
that still miss are listed in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A four-follower soft maximum reads 5 to 15 mV above the true maximum.
       Against a single replica follower the AGC settles at 306 to 374 mVpp,
       and in strong inversion the loop never starts.
     - high
     - The replica is a copy of the rectifier (four followers on an equal
       tail, two gates at vcm + d, two at vcm - d). At zero amplitude the
       rectifier must read at least 30 mV below the replica.
     - benches/review/agc.sp (four-phase source, 60 to 140 mV):
       settled amplitude 417 mVpp and zero-amplitude margin 35.8 mV at tt (417 and 38.5 at slow, 419 and 31.4 at fast, doc/notes/agc.md).
       osc at tt: 419 and 410 mVpp; at fast the Q pair reads 354 mVpp, listed in signoff/pending.
   * - R2
     - A weak-inversion gain cell at L = 0.45 um lags 1.4 deg or more at the
       fast corner's code-16 frequency.
     - high
     - Gain cell in moderate inversion with least-length devices, each signal
       half crossing two nodes; p-to-z delay held to 0.67 ns (0.6 deg at
       2.5 MHz). No lead capacitor is fitted yet.
     - benches/review/cgcf_phase.sp: 0.71 deg of lag at 2.5 MHz at tt and 0.67 deg at slow.
       integ (30 samples) and osc at tt: worst of 30 samples 1.38 deg; osc 0.87 deg (0.89 deg at slow, 0.96 deg at fast).
   * - R3
     - The A2 stage's resistor returned its signal current into vcm, moving
       p1 and integrator 1's gain by about -10 %.
     - high
     - vcm drives gates only. The A2 stage's equivalent resistor returns to a
       local vcm copy made by one more buffer cell.
     - osc at tt: 2 MHz component of vcm 0.073 mV (limit 0.5 mV).
       integ at A2 of about 1.5, 2 and 2.5: integrator 1's gain moved 0.07 to 0.15 % (see D5).
   * - R4
     - vctl on the A2 tail's gate does not fit 1.4 V at the slow corner, and a
       weak-inversion pair gives about 9 % THD on Q.
     - high
     - vctl sets a current in its own degenerated device, which a 1:8 mirror
       copies into the tail. The input pair is degenerated.
     - scripts/op_margin.py at slow (all 604 transistors, from a transient):
       every transistor of the signal path is saturated; the least margins are the OTA tails of refgen and bias (0.02 to 0.03 V). Apart from switches, logic and the triode devices of the A2 stage's equivalent resistor, the cascodes on the diode side of the bias references are out of saturation by 0.17 to 0.19 V and must be resized. The DAC's were resized with the gain cell; at code 31 every gain-cell and DAC device is saturated at slow, ss/bcs/-40/3.0 and ff/bcs/125/3.0, the least margin 0.05 V. At ff/wcs/125/3.6 the bcva's output mirror reads -0.08 V at the end of the 20 us run, because the envelope is still several times its final value and the mirror's current swings with it (n3 from 0.37 to 1.15 V); benches/review/cfdoba_op.sp at that crossing gives it 0.09 V.
       benches/review/a2_hd3.sp: HD2 0.12 % and HD3 0.45 % at the settled A2 of about 1.7. osc thd at tt: 0.91 % worst output (1.37 % at slow and 2.08 % at fast, listed in signoff/pending).
   * - R5
     - A2's own lag makes R3 look like about 106 fF on z2, and a z1 dummy of
       the OTA input alone leaves 2 % of I/Q ratio.
     - medium
     - A2 path bandwidth at least 300 MHz, and a2dummy copies the stage's
       whole input load onto z1.
     - benches/review/a2_hd3.sp: 352 MHz. integ iq_ratio at tt: mean 1.021 over 30 samples.
   * - R6
     - integ read the quadrature relation at 2 MHz while the loop runs at 1.8
       or 2.3 MHz, so the I/Q ratio read 0.91 or 1.10 where the loop gives
       1.00.
     - medium
     - integ reads both figures at the oscillation frequency of the opened
       loop (see C2 for which frequency that is).
     - tests/test_openloop.py: a synthetic two-integrator loop crossing unity
       gain at 1.8 MHz reads an I/Q ratio of 1.000 and its known phase
       (passes).
   * - R7
     - round(72 x 2 MHz / f) - 56 gives 32 at 1.64 MHz, which a 5-bit pin
       wraps to 0.
     - medium
     - DAC offset of 50 units, B = (50 + code)/66, and the trim clamps the
       code to 0 to 31.
     - tests/test_trim.py at 1.60, 1.64, 2.50 and 2.70 MHz (passes). trim at
       tt: 1.02 % at code 15 (2.42 % at slow and 4.26 % at fast, see C1).
   * - R8
     - The amplitude budget left out gain-cell mismatch and the error OTA's
       offset, about 21 % against 10 %.
     - medium
     - sigma(B) from the gain cell's sizing, error OTA inputs of at least
       600 um2, and the I/Q ratio reported with its spread.
     - integ over 30 samples at tt: I/Q ratio mean 1.021, sigma 3.6 %, against the planned 3 sigma of 4.5 %, so the budget is missed. The agc bench has not been run
       with mismatch yet.
   * - R9
     - At the slow corner the NMOS push-pull device gains 0.32 V of threshold
       from body effect and its stack does not fit.
     - medium
     - vcm is 1.35 V, and the PMOS devices of the translinear loop have
       their wells on their sources.
     - scripts/op_margin.py at slow: as R4. benches/review/cgcf_phase.sp at
       slow: Rp 829 Ohm (822 Ohm at tt, 910 Ohm at ff/bcs/125/3.0), against the 450 Ohm budget. The fast-hot 3.0 V crossing has not been run yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - C1
     - A gain cell in moderate inversion does not follow B = ib/iset, so the
       one-step trim misses 2 MHz at a corner far from code 16.
     - high
     - The output pair is split into the DAC's groups of 50, 1, 2, 4, 8 and
       16 fingers, each with its own tail from its own DAC output, so the
       pair runs at the diodes' current density at every code. The diode
       sum is a fixed fraction of iset, held by J sources that take the
       rest of the class-AB current.
     - benches/review/blaw.sp, through the DAC: 0.26 % from the linear law
       relative to code 16 at tt (0.28 % at slow, 0.25 % at fast).
       benches/review/btemp.sp: B moves 0.44 to 0.51 % from -40 to 125 C at
       each process corner. trim after the one-step rule: 0.61 % at tt, 1.08 % at slow and 0.74 % at fast; drift with the code held 0.19 to 3.88 % at tt, 0.24 to 3.76 % at slow and 1.35 to 4.23 % at fast (was 5.3 to 14.6 %).
   * - C2
     - With A2 fixed the opened loop's phase is nearly flat, so its zero
       crossing moves far with A2 and hides the error that integ should
       show.
     - high
     - integ reads both figures where the opened loop's gain magnitude is
       one, and fails a sample with no such frequency between 1.4 and
       2.9 MHz.
     - tests/test_openloop.py holds a loop whose phase is not zero at unity
       gain and reads it correctly (passes). integ at tt: every one of 30 samples crosses between 1.89 and 2.17 MHz.
   * - C3
     - No bench measures phase error with the extracted core in the whole
       circuit.
     - high
     - The core is drawn (layout/core.tcl) and its extracted netlist, with
       each device's fingers merged, stands in for the core in every bench of
       both configurations. signoff/core.toml holds the core alone to
       core_phase_error with the bench coreac.
     - coreac on the extracted core: 0.35, 1.06 and 0.85 deg at tt, slow and
       fast. osc on the extracted core: 0.34, 1.14 and 0.91 deg. DRC clean
       and LVS matched (signoff run signoff/core.toml).
   * - C4
     - Phase error is judged only at code 16, not at the trimmed code where
       the macro is used.
     - medium
     - The osctrim bench runs the whole circuit at the code that the trim
       picks, with its own rows for phase, amplitude, THD and start-up.
     - osctrim at tt: code 15, 0.87 deg, 418 and 410 mVpp, THD 0.91 %, t90 0.5 us (slow: code 13, 0.88 deg; fast: code 18, 0.98 deg).

Findings of the revision after the first cut
--------------------------------------------

D1 to D8 come from the first cut's sign-off run, an independent sine fit of
its osc runs and runs at three crossings. E1 to E4 come from a reviewer of the
revised plan. F1 to F3 were found while the revision was built and drawn.
Figures of osc, integ and coreac are from the extracted core in the whole
circuit, from ``signoff sim`` runs of the named bench at tt, slow and fast on
the revision that carries this table. Block benches (benches/review/) run the
schematic. The trim, drift and stab figures are from the CI run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - B follows about the square root of ib (12.4 % off the linear law) and
       falls with the class-AB quiescent current over temperature: drift 5.3
       to 14.6 %, trim 4.3 % at fast.
     - high
     - Diode sum held at a fixed fraction of iset by J sources that take the
       push-pull currents above it, and the output pair split into the DAC's
       groups of 50, 1, 2, 4, 8 and 16 fingers with a tail each (doc/notes/cfdoba.md).
     - benches/review/blaw.sp over 32 codes: worst 0.26, 0.28 and 0.25 %
       from (50 + code)/66 B(16) at tt, slow and fast. benches/review/btemp.sp,
       -40 to 125 C at code 16: 0.50, 0.44 and 0.51 %. scripts/bsigma.py,
       30 samples: sigma(B) 1.60 %. trim on the extracted core (CI run): 0.15 to 0.25 % off 2 MHz at the three corners. drift on the extracted core (CI run): 0.05 to 2.17 % at all twelve conditions, once the A2 stage no longer switched itself off at -40 C and 3.6 V (doc/failures.rst).
   * - D2
     - Up to 88 mV of differential DC offset on the I pair (fast), and the
       AGC settled 10 % low there.
     - medium
     - Offset servo on each pair (circuits/servo.spice), crossed between the
       integrators as F1 explains, with its crossover near 15 kHz and a
       follower pole near 150 kHz, so the 2 MHz ripple it feeds back is in
       quadrature with the loss axis.
     - osc offsets: I -1.16, -0.94 and -1.56 mV, Q 1.35, 1.42 and 0.88 mV at tt,
       slow and fast. Row pair_offset (servo bench, schematic, 30 samples
       at tt in the CI run): worst 7.1 mV against 20 mV. stab: servo loop 80 deg of phase
       margin at 18 kHz. The servo's own loss on integrator 1 reads 0.02 deg
       (benches/review/servo.sp).
   * - D3
     - Mostly HD2 on every output, 0.9 % at tt, 2.1 % at fast, from w2
       through R3 into z2.
     - high
     - The MOS equivalent resistor is replaced by a 40 kOhm rppd load into a
       light local vcm copy, A2 is set by the tail alone, and the output
       follower is a matched level-shift pair (doc/notes/a2stage.md).
     - osc thd_pct: 0.64, 0.78 and 0.72 % at tt, slow and fast (the 1 %
       row holds; the 0.3 % stretch row does not). benches/review/a2_hd3.sp:
       HD2 + HD3 of w at 200 mV peak is 0.23 to 0.34 % at A2 of 2.1 and
       above, but 0.44 to 1.49 % at A2 of 1.5, so the 0.25 % budget is
       missed below the settled A2.
   * - D4
     - Envelope clipped at four times its final value for 10 to 35 us while
       t90 read 0 us.
     - high
     - t90 is now the time after which the envelope stays within 10 % of its
       final value, and osc prints the peak. The AGC has a wind-up clamp, a
       tracking preset, an attack sink and a boost source on its loop
       capacitor, and a 24 pF loop capacitor with a 1 MHz envelope filter
       for about 65 deg of phase margin (doc/notes/agc.md).
     - osc t90_us: 28.5, 17.1 and 10.5 us; ring 0.010, 0.003 and 0.037 %.
       The peak envelope is still 4.2 to 4.4 times final (aim 1.5): the burst
       comes from vcm and the bias blocks starting, before the AGC acts.
   * - D5
     - integ gave no reading in 16 of 30 slow samples (opened loop latched).
     - high
     - Two AC benches on one core, R1's far end on a pin of its own, each integrator with its z held by an
       inductor, and the oscillation point solved from both.
     - integ, 30 samples on the extracted core: worst 1.01, 1.68 and 1.77 deg
       at tt, slow and fast, every sample reading. I/Q ratio 1.066 to 1.136,
       sigma 0.96, 1.14 and 0.85 %. tests/test_openloop.py holds the
       synthetic cases (passes). Integrator 1's gain at 2 MHz moved 0.14,
       0.15 and 0.07 % between A2 of about 1.5, 2 and 2.5 at tt, slow and
       fast (an integ variant of this revision before those lines were taken
       out to save CI time).
   * - D6
     - 2.90 mW at tt; buffers about 100 uA each; Rp 1.2 kOhm.
     - medium
     - The A2 stage's local vcm copy is a 16 uA follower in place of a whole
       buffer cell. A smaller output buffer was tried and dropped (doc/failures.rst).
     - osc power_mw at tt: 2.53 mW. Rp is 822 to 910 Ohm
       (benches/review/cgcf_phase.sp), against the 450 Ohm budget, still open.
   * - D7
     - Floating nodes with en low, operating point by transient fallback,
       204 to 352 s per 100 us run.
     - medium
     - Pull-downs on every bias line, a bias-absent detector in the gain cell,
       the A2 stage and each servo, and defined reset levels in the agc.
     - The operating point with en low still falls back to a transient one,
       which finishes without error (doc/failures.rst). The DAC's unit
       sources are now simulated as one device per group. make benchmark: one
       100 us osc run at tt with the extracted core takes 210 s of CPU on one
       thread (218 s with the schematic core), so the 3 minute aim is still
       missed and stands in signoff/pending.
   * - D8
     - Bias and DAC reference cascodes 0.12 to 0.19 V out of saturation at
       slow.
     - medium
     - Wide-swing cascode bias in the bias block (one diode at five times
       the mains' density), and the DAC's reference rebuilt with the gain
       cell.
     - benches/review/bias.sp: main devices 0.13 to 0.24 V and cascodes 0.10
       to 0.56 V above saturation at tt, slow, fast and the crossings.
   * - E1
     - A fixed preset that starts every corner overshoots far, because the
       AGC's proportional gain is small.
     - high
     - As D4.
     - As D4, and scripts/en_toggle.py at slow and fast (doc/notes/agc.md).
   * - E2
     - The offset budget missed a factor of 2, and threshold mismatch alone
       gives about 26 mV across a pair.
     - medium
     - As D2.
     - As D2.
   * - E3
     - Whole-circuit runs at 204 to 352 s make CI too long once the core is
       extracted.
     - medium
     - The DAC's units are one device per group, and make layout merges the
       extracted fingers of each device into one instance (doc/failures.rst).
     - Magic's netlist as written took 737 s of CPU for one 100 us osc run at
       tt; the merged one takes 210 to 230 s, about the schematic's time.
       Frequency runs stop at 45 us. .ci/run on a clean clone of this
       revision: 1266 s on 8 cores (README).
   * - E4
     - How integ is computed decides whether the buffer lags and A2 enter the
       figure.
     - medium
     - phase_err_deg is the lead of the Q pair over z2 against the I pair
       over R1's far end, less 90 deg, at the solved oscillation point.
     - tests/test_openloop.py: a known lag on either buffer moves the figure
       by exactly that lag, in both directions (passes).
   * - F1
     - A servo that senses its own pair and injects at its own z cannot null
       that pair's offset: each integrator's input offset comes out at the
       other integrator's output, so the DC gain from z1 to the I pair is
       nearly zero.
     - medium
     - The I pair's servo injects at z2 and the Q pair's at z1, with inputs
       crossed so that both loops are negative.
     - osc at tt: offsets of 88 mV class disappear (I -1.0 mV, Q 1.2 mV).
   * - F2
     - The gain cell's delay put 1.21 deg at tt and 1.71 deg at fast into the
       whole circuit, close to the 2 deg row before mismatch.
     - medium
     - A cmim lead capacitor across R1 (core), as the plan allows: 40 fF on
       the schematic, 144 fF once the drawn gain cells' wiring is in (F3).
     - osc phase_err_deg on the extracted core: -0.34, -1.14 and 0.91 deg at
       tt, slow and fast (signed).
   * - F3
     - The first extraction of the drawn core read 3.22 deg in coreac at tt,
       1.554 MHz and an I/Q ratio of 1.145 (schematic 0.40 deg, 1.915 MHz,
       1.039): about 200 fF on each gain-cell diode node and about 300 fF on
       z1 and z2.
     - high
     - Gain-cell and top-level wiring redrawn (doc/failures.rst), C1 and C2
       units of 19.2 um and the 144 fF lead capacitor of F2, and a second
       10 pF unit on vcm against the pickup.
     - coreac: 0.35, 1.06 and 0.85 deg at 1.957, 1.744 and 2.190 MHz. integ
       as D5. osc vcm_2mhz_mv 0.34, 0.30 and 0.37 mV (row 0.5 mV).

Findings of the trim-search review
----------------------------------

The first cut of the trim-search logic was reviewed by a reviewer who had no
part in it, with the specification, the plan and the RTL, its benches and its
flow. Each failing case below was shown in the reviewer's own Icarus runs on
copies of the files (behavioural oscillator, f16 the frequency at code 16).
The fixes were run with ``signoff sim signoff/quadrature.toml logic`` and
``flow`` on the revision that carries this table (doc/notes/trim_search.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - G1
     - One 70 ns glitch on osc 10 us after start at f16 = 1.95 MHz counted 31
       periods as 32 and gave code 16 (-2.50 %) where code 18 gives +0.45 %.
       A glitch at each microsecond of the search put 15 to 30 of 94
       positions beyond 2 %, and a 6 us dropout gave +4.05 %, all with done
       high and fault low.
     - high
     - osc changes level only after two equal samples, each counted period
       must lie within 2 clk cycles of the one before, the time-out is 63
       cycles (3.9 us), and c and c + 1 are counted again after the binary
       search. A failed check restarts the search once from code 16, a second
       one sets fault.
     - logic: 213 glitch positions and 2 us, 6 us and lasting dropouts in
       274 disturbed searches, failures 0. The reviewer's own glitch sweep on
       the new RTL: 0 of 94 positions beyond 2 % at 1.70 to 2.30 MHz.
   * - G2
     - A stopped core whose comparator toggles on noise ended with code 0,
       done high and fault low; a 200 kHz oscillator saturated the count and
       ended with code 31 after 923 us.
     - high
     - Every count must lie between 150 and 450 (1.1 to 3.4 MHz), and the
       period check of G1 catches the noise, which after the filter reads
       near 2 MHz on average.
     - logic: 50 noise searches, osc stuck low and high, 200 kHz and 3.8 MHz
       all end with fault within 20 us (failures 0).
   * - G3
     - The bench accepted a code within 2.5 counts of the best one's error,
       so a design without the final comparison failed 1 case in 36, and a
       1-count bias or no settling failed none. The random cases depended on
       the design's own timing.
     - medium
     - Each count is checked against the model (1 count, 1.3 with jitter),
       the search is replayed from the design's own counts, the model's
       frequency settles after a code change, and cases, jitter and noise
       have seeded generators of their own. Directed cases put the 2 MHz
       crossing at 0.2, 0.5 and 0.8 of a step and run f16 of 2.6 and
       2.7 MHz.
     - logic: 67 undisturbed cases, 468 counts checked, failures 0. The
       reviewer's 12 mutants, ported to the new RTL, are all caught (two by
       the reset test).
   * - G4
     - The error budget left out the DAC's nonlinearity. With 0.3 code on
       two adjacent codes the pick at f16 = 2.5081 MHz was -1.77 %.
     - medium
     - The budget now carries the measured B law (0.26 %, about 0.17 code)
       and states the sum with the drift plainly.
     - doc/notes/trim_search.md: 1.41 % at tt and 1.68 % at 2.5 MHz with the
       measured law; plus 2.2 % of drift 3.6 to 3.9 %. With a 0.3-code
       nonlinearity the sum is 4.1 %, above the drift row's 4 %; the drift
       row itself is run with the one-step trim's code.
   * - G5
     - load held high through a search overwrote the result 62.5 ns after
       done rose.
     - medium
     - code takes code_in once, on the synchronised rising edge of load.
     - logic: load during a search and load held across reset, failures 0.
   * - G6
     - code followed code_in for 2 to 3 cycles after load fell, so a
       code_in change then could leave the code flops metastable into the
       DAC.
     - medium
     - The edge capture of G5. The notes give code_in's set-up and hold
       around load in clk cycles.
     - logic: load timing cases, failures 0.
   * - G7
     - The RTL reset test passed with the state register left out of the
       reset, because the case default sent an unknown state to IDLE. Only
       the gate-level run of the flow saw it.
     - medium
     - The reset test checks every internal register as well as the
       outputs, and every register is reset.
     - logic: unknowns 0 over 264 output and 3960 register samples; the two
       reset mutants give 11 and 209 unknowns.
   * - G8
     - Nothing said how soon after en a search may start. At tt f16 lies
       1.7 % below the bit-4 threshold, so a start-up error in the first
       count could cap the code at 16.
     - medium
     - Start at least 30 us after en, stated in the notes and the datasheet.
       The recount of G1 catches a start-up error.
     - logic: an 8 % start-up error, started 5 us after the oscillator, ends
       with code 17 after one retry (263 us).

A start held high while reset is released no longer starts a search, because
start and load leave reset as if they were high. The least start pulse is
given in the notes, and the jitter sentence now says that averaging over 32
periods of a free-running oscillator reduces it by the square root of 32.
The repairs cost time and area: a search takes 118 to 140 us (87 to 101 us
before) and the routed block has 767 cells (488 before).

Findings of the drawn core's review: start-up, servo range, agc rows
--------------------------------------------------------------------

A review of the drawn core with its sign-off run, osc runs at crossings that
no document named, and a new user's first run gave findings H1 to H14, and
one more reviewer of the revised plan added J1 to J5. The rows below are
those of the start-up, the offset servo's range, the agc bench and the main
job on a fresh clone. Figures are from the extracted core in the whole
circuit (osc, 100 us runs of benches/osc.sp at tt, slow and fast on the
revision that carries this table) unless a block bench (schematic) is named.
The other findings (H1 to H6, H9 to H12, J2 to J5) concern the drawing, the
model and the trim search and are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - H7
     - The envelope peaks at 3.9 to 4.4 times its final value 4 to 5 us
       after the enable edge at every corner, and dips to 0.42 of final at
       ff/bcs/125/3.0. osc at tt before the fix: peak 4.45, dip 0.857, t90
       28.5 us. The first burst, about 1 Vpp at 0.5 us, was traced to the
       offset servos: their reset held the integrator output at vss, so
       after the edge each servo sank its whole range out of its z for
       several microseconds and ran both integrators to the rails while the
       bias and vcm came up (z1 at 0.05 V, I at -1.36 V from 3.6 to 6.2 us at
       tt). The loop then left the rails at about 1.7 Vpp.
     - high
     - The servo's reset now holds its integrator, its follower and z at
       vcm, where its transconductor is balanced, and releases them
       gradually once vcm has settled (doc/notes/servo.md). The AGC gets a
       start wait that holds the preset on vctl and cz and keeps the attack
       off while vcm rises, and the attack of J1 (doc/notes/agc.md).
     - osc, extracted core, CI run of fac4298, tt / slow / fast: peak_ratio
       1.98 / 1.57 / 2.12 (4.45 at tt before), dip_ratio 1.00 / 0.29 / 0.98,
       t90_us 23.0 / 20.1 / 24.2 (28.5 at tt before). The rows startup_settling (25 us) holds;
       startup_peak (1.5) and startup_dip (0.8) are missed and stand in
       signoff/pending after three designs (doc/failures.rst). The rails of
       the first burst are gone; what remains is the release of the servos'
       hold, which puts the current that the hold carried into the
       integrators. Restart after en falls for 5 us (scripts/en_toggle.py,
       schematic core): 432.4 mVpp before the drop and 424.3 after it at slow,
       424.8 and 411.2 at fast. Crossings: ss/wcs/-40/3.0, ff/bcs/125/3.0,
       ss/bcs/-40/3.0 and ff/wcs/125/3.6 give a peak of 1.57, 1.47, 1.50 and
       2.22 and t90 of 17.2, 27.9, 18.4 and 29.4 us (make crossings, this
       revision before the servo's fast reset was added, which acts only
       while en is low).
   * - J1
     - The first revised attack (a 0.1 uA sink on cz) slews vctl 4 mV/us
       against an envelope that grows with a 0.5 us time constant; an open
       sink of 2 uA on vctl would step A2 by 2.5.
     - high
     - Own attack detector on the rectifier output (53 kOhm and 1 pF, 3 MHz),
       a pair that takes the excess over 1.1 times the target in a diode, and
       sinks proportional to that excess on vctl (0.4 of it, a step through
       the zero resistor) and on cz (0.4 of it), bounded by the pair's 2.4 uA
       tail. A relay form of the same attack, with fixed 0.42 uA and 0.6 uA
       sinks, ran in a limit cycle between 0.45 and 1.5 of the target
       (doc/failures.rst).
     - agcstep, a 0.5 nA step into vctl at 30 us after the edge (extracted
       core): the envelope moves 1.4 % with no ringing, damping 1 (the
       fit's cap) and a natural frequency near 100 kHz at tt, which gives at
       least 76 deg of phase margin. At slow and fast the envelope still
       drifted 1.05 and 1.82 % in the 10 us before a step at 48 us, so the
       bench refused to read, and the margin row stands in signoff/pending.
       The method is in doc/notes/agc.md.
   * - H8
     - At ff/bcs/125/3.0 the Q pair keeps 19.2 mV (servo out of range), and
       at a cold skewed corner at its trimmed code 124 mV with 335 mVpp and
       4.4 % THD. The need bench showed why: the worst systematic need is
       3.74 uA (fs/typ/-40/3.6, code 31) and 3 sigma of 30 samples 3.65 uA,
       against 0.92 uA of range (ratios 0.20 and 0.13).
     - high
     - New servo output stage: a 5 uA pair mirrored 1:4 into z through
       cascodes on vcm (about 20 uA either way), an integrator of 0.34 uS
       into 9.4 pF, the neutral start of H7 (circuits/servo.spice,
       doc/notes/servo.md).
     - make servo-range (schematic, 5 process corners, -40 and 125 C, 3.0
       and 3.6 V, codes 0, 16 and 31, 30 samples a process): least range
       18.94 uA, ratio 4.08 for the I pair's servo and 2.68 for the Q pair's
       (at least 2). Rows servo_range_i and servo_range_q (servorange bench,
       own 30 samples at the corner, CI run of fac4298): 5.76 / 6.14, 5.23 /
       5.06 and 5.71 / 5.73 at tt, slow and fast. benches/review/servo.sp: crossover 12.3,
       14.1 and 9.8 kHz, loss 0.035, 0.040 and 0.025 deg, pair_offset worst
       of 30 samples 9.6 mV at tt (CI run of fac4298: 9.60 mV). The
       enlarged servo costs the main figure under mismatch: integ's worst of
       30 samples at slow rose from 1.68 to 2.34 deg (29 samples; sample 6
       found no operating point), over the 2 deg row, while tt and fast read
       1.65 deg (CI run of fac4298). The cause is not traced, and the row
       stands in signoff/pending. osc pair offsets within 1.9 mV at the
       three corners and within 2.1 mV at the four crossings (make crossings).
   * - H13
     - The agc bench was defined but no row used it, so signoff never ran
       it.
     - low
     - Rows agc_amplitude (360 to 440 mVpp) and agc_start_margin (at least
       30 mV) at every corner.
     - agc bench (schematic, CI run of fac4298): 417.9, 416.7 and 419.8
       mVpp, margin 35.6, 38.5 and 31.1 mV at tt, slow and fast. The fast margin is 1.1 mV over
       its row.
   * - H14
     - ``make run`` on a fresh clone stopped after 20 s, because the
       configuration loads the loop model's OSDI file and the run target did
       not build it.
     - high
     - The run target depends on the model as well as on the layout.
     - ``make run`` on a fresh clone of a508365 with an empty HOME built the
       layout and the model and printed osc's figures at tt (freq_mhz
       1.9664, peak_ratio 4.45, dip_ratio 0.857), 7.7 minutes on a loaded
       machine.

Cases that the reviewers left open
----------------------------------

Whether the preset gives excess gain at every corner is shown by osc: the
oscillator starts from the enable edge at tt, slow, fast and the four
crossings. The restart after en falls and rises again is shown by
scripts/en_toggle.py (schematic core) at slow and fast (doc/notes/agc.md) and
at tt, -40 C and 3.6 V, where the I pair reads 423.6 mVpp before the drop and
419.1 mVpp after it.
