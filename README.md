# SPRY-QUADRATURE

SPRY-QUADRATURE is a trimmed 2 MHz quadrature sine oscillator hard macro on IHP SG13G2, built from sg13_hv devices on one 3.3 V supply (3.0 to 3.6 V, -40 to 125 C). It feeds the coil driver and the I/Q demodulator of an inductive position-sensor chip, so its main figure is the phase error between its I and Q outputs.

Two integrators form the loop. A CG-CFDOBA with C1 is the lossless integrator, and a CG-BCVA with C2 is the second one, whose load R1 is cancelled by the negative conductance that its voltage gain A2 makes through R3. Both elements take the same current gain B from a 5-bit DAC, so the frequency is linear in B:

    f0 = sqrt(B1 B2 / (R1' R2' C1' C2')) / 2pi,   held when A2 = 1 + R3/R1

An AGC compares a four-follower rectifier of the outputs with a replica of itself and drives A2 until the loss at z2 is cancelled. The equations are those of the first reference below, section 3.

```
        +------------ R1 <--------------- z2 <--+
        v                                        |
   p1 - cfdoba - z1 (C1) -> w+1 = outip          |
                         +> w-1 = outin -> R2 -> p2 - bcva - z2 (C2) -> b+2 = outqp
                                                        ^      |    +> b-2 = outqn
                                                        +- R3 <+-- w2 = A2 v(z2)

   iref -> bias -> iset = vref/Rset        code -> dac -> group tails of 50, 1, 2, 4, 8, 16 units
   vref -> refgen -> vcm, vcm +/- d        outip outin outqp outqn -> agc -> vctl -> A2
   outip - outin -> servo -> z2            outqp - outqn -> servo -> z1
```

Each gain cell's output pair is split into the DAC's groups, each with its own tail, and its diodes carry a fixed fraction of iset, so B = (50 + code)/66 times its code-16 value at any inversion level and over temperature. A slow servo on each output pair removes its DC offset, with about 20 uA of range at its z. Because each integrator's input offset comes out at the other integrator's output, the I pair's servo corrects at z2 and the Q pair's at z1. While en is low, and until vcm has settled after the edge, each servo holds its z at vcm with its own integrator balanced, so the loop starts from a small state. The AGC holds its preset through a short start wait, and an attack of its own, on a 3 MHz detector of the rectifier, removes the excess gain once the envelope passes about 1.1 times its target. A 40 fF lead capacitor across R1 takes back most of the gain cell's delay.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V (3.0 to 3.6), 0 V | analog supply; vss is the substrate |
| en | input | 3.3 V CMOS | enable; hold low while vdd rises, its rising edge starts the oscillator |
| code4 to code0 | input | 3.3 V CMOS | trim code, binary; 16 is the mid code |
| iref | input | 10 uA into the pin | reference current for the DAC and every bias |
| vref | input | 1.2 V, gate load only | amplitude reference |
| outip, outin | output | vcm +/- 100 mV | I pair |
| outqp, outqn | output | vcm +/- 100 mV | Q pair, leading I by 90 deg |
| vcm | output | 1.35 V, gate loads only | common mode for the next stage |

The outputs are specified into 2 pF to vss on each pin and 40 kOhm across each pair. While en is low the oscillator stops and vctl is preset to excess gain. iref, the AGC's preset and the A2 stage's tail still draw current.

## Results

The core (both elements with C1, C2, R1 to R3, the servos and the z1 dummy) is drawn, and every bench of both sign-off configurations runs its extracted netlist: Magic's extraction with wiring capacitance, in which the parallel fingers of each device are merged into one multi-finger instance (`make layout`). The bias block, refgen, the DAC, the AGC, the squarer and the level shifters are not drawn and run as schematics with estimated loads on the top-level routes. In the table, "extracted" marks figures of the whole circuit with the extracted core and "schematic" those of a block bench.

Every figure in the table comes from the CI run of commit fac4298 (`.ci/run` on a clean clone with an empty HOME, 1732 s on 8 cores, 196 CPU-minutes), except the rows marked otherwise. signoff/core.toml ended SIGNOFF PASS. signoff/quadrature.toml failed there only on rows that were not yet listed in signoff/pending (startup_peak, startup_dip and phase_error_mismatch), which a946d89 lists, and the circuits did not change after fac4298. The CI run of a946d89 on a clean clone with an empty HOME ended SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/quadrature.toml, with the same figures (1919 s on 8 cores, 217 CPU-minutes, over the 150 CPU-minute aim). Five items are open in signoff/pending: the run-time aim of `make benchmark`, the start-up peak and dip aims, the AGC margin at slow and fast, and phase_error_mismatch at slow, which the enlarged offset servos pushed over its limit.

| row | limit | tt | slow | fast | source | state |
|---|---|---|---|---|---|---|
| frequency at code 16 (osc) | 1.9 to 2.1 MHz at tt, 1.6 to 2.5 at corners | 1.959 MHz | 1.743 MHz | 2.190 MHz | extracted | met |
| I/Q phase error, signed (osc) | 2 deg | -0.51 deg | -1.28 deg | 0.72 deg | extracted | met |
| I/Q phase error of the core alone (coreac) | 2 deg | 0.21 deg | 0.91 deg | 1.07 deg | extracted | met |
| I/Q phase error, 30 mismatch samples (integ) | 2 deg | 1.65 deg worst | 2.34 deg worst of 29 | 1.65 deg worst | extracted | missed at slow; sample 6 at slow finds no operating point (signoff/pending) |
| I/Q amplitude ratio, 30 samples (integ) | reported | 1.089 to 1.129 | 1.073 to 1.124 | 1.105 to 1.139 | extracted | |
| amplitude I / Q (osc) | 360 to 440 mVpp | 429 / 393 | 431 / 398 | 423 / 381 | extracted | met |
| THD, worst output (osc) | 1 % (stretch 0.3 %) | 0.64 % | 0.78 % | 0.73 % | extracted | met; stretch missed |
| settled within 10 % (osc) | 40 us, own row 25 us | 23.0 us | 20.1 us | 24.2 us | extracted | met, with 0.8 us to spare at fast |
| peak envelope over final (osc, own row) | 1.5 | 1.98 | 1.57 | 2.12 | extracted | missed (signoff/pending); 4.45 at tt before |
| lowest envelope after the peak over final (osc, own row) | at least 0.8 | 1.00 | 0.29 | 0.98 | extracted | missed at slow (signoff/pending) |
| envelope ringing, last 20 us (osc) | 2 % | 0.007 % | 0.008 % | 0.028 % | extracted | met |
| pair DC offset I / Q (osc) | 20 mV | -1.38 / 1.19 mV | -1.26 / 1.02 mV | -1.82 / 1.37 mV | extracted | met |
| pair DC offset under mismatch (servo, 30 samples) | 20 mV | 9.60 mV worst | not run | not run | schematic | met |
| servo range over need plus 3 sigma, I / Q (servorange, own rows) | at least 2 | 5.76 / 6.14 | 5.23 / 5.06 | 5.71 / 5.73 | schematic | met |
| AGC amplitude against a four-phase source (agc, own row) | 360 to 440 mVpp | 417.9 mVpp | 416.7 mVpp | 419.8 mVpp | schematic | met |
| AGC start margin at zero amplitude (agc, own row) | at least 30 mV | 35.6 mV | 38.5 mV | 31.1 mV | schematic | met, with 1.1 mV to spare at fast |
| error after the one-step trim (trim) | 2 % | 0.58 % (code 17) | 0.01 % (code 26) | 0.32 % (code 9) | extracted | met |
| phase error at the trimmed code (osctrim) | 2 deg | 0.52 deg (code 17) | 1.49 deg (code 26) | 0.68 deg (code 10) | extracted | met |
| settled within 10 % at the trimmed code (osctrim) | 40 us | 23.1 us | 18.0 us | 25.0 us | extracted | met |
| drift with the code held, -40 and 125 C, 3.0 and 3.6 V (drift) | 4 % | 0.004 to 2.48 % | 0.19 to 2.18 % | 0.08 to 2.11 % | extracted | met |
| power (osc) | 3 mW at tt | 2.70 mW | | | extracted | met |
| least phase margin (stab) | 45 deg | 59.7 deg | 60.8 deg | 57.0 deg | schematic | met |
| 2 MHz on vcm (osc) | 0.5 mV | 0.38 mV | 0.34 mV | 0.42 mV | extracted | met |
| open-loop spot noise at 2 MHz, I / Q (pn) | reported | 792 / 482 nV/rtHz | 623 / 373 nV/rtHz | 972 / 581 nV/rtHz | extracted | |
| phase noise at 100 kHz, Leeson estimate (pn) | -125 dBc/Hz, stretch | -88.0 dBc/Hz | -90.1 dBc/Hz | -86.2 dBc/Hz | extracted | estimate, missed |
| model frequency against the transistors (model) | 2 % | 0.52 % | 0.65 % | 0.60 % | model against extracted | met |
| B law, worst of codes 0, 15 and 31 (blaw, own row) | 0.5 % | 0.27 % | 0.30 % | 0.24 % | extracted | met |
| trim search, failures of the self-checking bench (logic) | 0 | 0 | | | RTL | met |
| trim search, unknowns after reset (logic) | 0 | 0 | | | RTL | met |
| trim search, setup / hold slack, worst of slow and fast Liberty with 5 % derate (flow) | 0 ns | 48.72 / 0.099 ns | | | routed logic | met |
| trim search, routing, antenna and DRC violations (flow) | 0 | 0 | | | routed logic | met; the 15 global density markers are left to the chip's fill |

The servo row takes its 30 mismatch samples at tt only, as the row's samples are drawn at the typical corner; the servorange rows draw their own 30 samples at each corner. osctrim picks its code from a code-16 run at the corner's own temperature and supply, so its codes can differ from trim's by one. The drift row is held at -40 and 125 C and at 3.0 and 3.6 V with the code found at 27 C and 3.3 V. The stab bench reads the loop gain of the buffer's follower and inverter with the cfdoba's loads, of the bias block's vref/Rset converter, of the refgen loop and of the offset servo with the oscillator's DC gain as a resistor. The AGC loop's margin comes from the damping of the envelope's answer to a 0.5 nA step into vctl (bench agcstep, doc/notes/agc.md): at least 76 deg at tt (`signoff sim` on 868a45a, extracted core, step at 30 us), not read at slow and fast, where the envelope still drifts 1 to 2 % before a step at 48 us. The phase noise figure is an estimate from open-loop .noise and Leeson's relation with Q = 1, because ngspice has no periodic noise analysis. The enlarged servos raised the open-loop spot noise (526 / 386 nV/rtHz at tt before) and the phase error under mismatch at slow; neither cause is traced yet (doc/failures.rst).

### Start-up, restart and crossings

The enable edge no longer runs the integrators to the rails: each servo holds its z at vcm until vcm has settled, and the AGC holds its preset through a start wait and has an attack of its own (doc/notes/agc.md, doc/notes/servo.md, doc/design_review.rst, findings H7, H8 and J1). The envelope still passes 1.5 times its final value as the servos let go.

`scripts/en_toggle.py` (schematic core, en low from 40 to 45 us) restarts to 424.3 mVpp at slow (432.4 before the drop) and to 411.2 mVpp at fast (424.8 before). `make crossings` (osc on the extracted core, before the servo's fast reset of its release node was added, which acts only while en is low):

| crossing (process/passives/C/V) | f at code 16 | phase error | I / Q mVpp | THD | t90 | peak | pair offsets I / Q | power |
|---|---|---|---|---|---|---|---|---|
| ss/wcs/-40/3.0 | 1.746 MHz | 1.28 deg | 431 / 398 | 0.77 % | 17.2 us | 1.57 | -1.26 / 1.02 mV | 2.32 mW |
| ff/bcs/125/3.0 | 2.185 MHz | 0.78 deg | 423 / 380 | 0.75 % | 27.9 us | 1.47 | -2.08 / 1.22 mV | 2.56 mW |
| ss/bcs/-40/3.0 | 2.225 MHz | 0.37 deg | 429 / 392 | 0.74 % | 18.4 us | 1.50 | -1.19 / 1.00 mV | 2.41 mW |
| ff/wcs/125/3.6 | 1.733 MHz | 0.40 deg | 427 / 390 | 0.54 % | 29.4 us | 2.22 | -1.90 / 1.30 mV | 3.04 mW |

Every crossing starts and stays inside the locked rows; two settle after the own 25 us row (27.9 and 29.4 us), within the locked 40 us.

### Drawn core

![Drawn core](doc/core_layout.png)

The core measures about 662 x 501 um since the offset servos were enlarged (572 x 397 um before). The two elements sit above and below one horizontal rail bus that carries every core net to its port on the right edge, with vss rails between the signal nets. The gain cells place their diodes and output-pair groups in common centroid, C1 and C2 are four units each in an ABBA/BAAB array, and R1 to R3 are interdigitated. `signoff run signoff/core.toml` gives zero DRC errors in the kit's deck and an LVS match, and `make layout` runs the project's own check of the latch-up tie distance (LU.b) and of the wide-metal spacing rules (scripts/layout_rules.py): 155 N+ areas outside wells, none beyond 20 um of a substrate tie (CI run of fac4298), and no wide-metal spacing violation. The picture is made by `scripts/plot_layout.py` from build/gds/core.gds.

One 100 us osc run at tt takes 210 s of CPU on one thread with the extracted core (`make benchmark`), against the 3 minute aim (listed in signoff/pending). With Magic's netlist as written, before the gain cells were rewired, an osc run at tt took 737 s under load (doc/failures.rst).

### Untrimmed spread

`make spread` runs the whole circuit with the extracted core at 27 C and 3.3 V over every process corner with typical, worst and best passives, at code 16 and then at the code of the one-step trim:

| process | passives | f at code 16 | trimmed code | f at that code | error |
|---|---|---|---|---|---|
| tt | typ | 1.966 MHz | 17 | 1.995 MHz | -0.24 % |
| tt | wcs | 1.754 MHz | 25 | 1.987 MHz | -0.66 % |
| tt | bcs | 2.228 MHz | 9 | 1.997 MHz | -0.16 % |
| ss | typ | 1.960 MHz | 17 | 1.988 MHz | -0.58 % |
| ss | wcs | 1.748 MHz | 26 | 2.005 MHz | +0.25 % |
| ss | bcs | 2.220 MHz | 9 | 1.991 MHz | -0.47 % |
| ff | typ | 1.973 MHz | 17 | 2.002 MHz | +0.10 % |
| ff | wcs | 1.760 MHz | 25 | 1.995 MHz | -0.27 % |
| ff | bcs | 2.235 MHz | 9 | 2.003 MHz | +0.15 % |
| sf | typ | 1.964 MHz | 17 | 1.993 MHz | -0.33 % |
| sf | wcs | 1.754 MHz | 25 | 1.986 MHz | -0.69 % |
| sf | bcs | 2.223 MHz | 9 | 1.994 MHz | -0.30 % |
| fs | typ | 1.961 MHz | 17 | 1.989 MHz | -0.53 % |
| fs | wcs | 1.751 MHz | 25 | 1.978 MHz | -1.09 % |
| fs | bcs | 2.219 MHz | 9 | 1.994 MHz | -0.30 % |

The untrimmed frequency spans 1.748 to 2.235 MHz (-12.6 to +11.8 % about 2 MHz), set mostly by the passives, and every case is trimmed to within 1.09 % of 2 MHz (`make spread` of this revision).

![Start-up and steady state at tt](doc/osc_tt.png)

The plot is made by `scripts/plot_osc.py` from the osc run at tt of this revision (extracted core).

### Loop model

The Verilog-A model (models/quadrature_loop.va, compiled by `make model` with OpenVAF) is the loop in continuous time: two current-gain integrators with Rp, the admittance at z and all-pass delays for the gain cells and buffers, the A2 stage as A2(vctl) with its limits, and the AGC's rectifier, envelope filter, error OTA, attack, boost, clamp and preset. Its attack and preset are still those of the former AGC (a small sink on the loop capacitor, no start wait), so its start-up envelope does not describe the circuit of this revision; its frequency rows are unaffected. The model bench takes every parameter from block benches of the extracted core and the AGC at the same corner, runs the model loop from its start, and runs the whole circuit on transistors at code 16 for comparison (doc/notes/model.md). The long records are make targets: `make model-agc` (1 ms of AGC settling), `make model-codes` (all 32 codes, with transistor runs at codes 0, 16 and 31) and `make model-temp` (-40 to 125 C with the code held, with transistor runs at -40, 27 and 125 C), each recorded with its run in doc/notes/model.md.

### Trim search

The on-chip trim search (rtl/trim_search.sv, 1.2 V sg13g2 standard cells) counts 16 MHz clock cycles over 32 oscillator periods at each trial code, runs a binary search over the five bits, counts the final pair again and keeps the code nearer 2 MHz. A glitch filter, period, range and recount checks restart the search once and then set fault. Its benches are Icarus runs around a behavioural oscillator (the self-checking bench and the reset test, `make logic`), and `make flow` takes it through the stock OpenROAD flow (doc/notes/trim_search.md). The squarer of the I pair, the down-shifter to vddd and the five code up-shifters are sg13_hv circuits in circuits/, joined with `quadrature` in the trimmed macro `quadtrim` (doc/notes/trim_io.md). `make search` runs quadtrim with the extracted core and the RTL in ngspice's d_cosim at tt: the search settled on code 17 at 1.99593 MHz, -0.20 % from 2 MHz, with fault low (2829 s of CPU, doc/notes/trim_io.md). It was not run at slow or fast.

The user guide of the macro is doc/datasheet.rst.

### Planted faults

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy, stand as [[fault]] entries, and the CI run of fac4298 caught every one:

| patch | slip | caught by |
|---|---|---|
| r2_end_on_p1.patch | R2's last segment drawn onto p1 in the layout | LVS of signoff/core.toml |
| servo_inputs_crossed.patch | the offset servo's inputs crossed | pair_offset (977 to 1275 mV over 30 samples in the servo bench of this revision, limit 20 mV) |
| dac_bit3_seven_units.patch | element 2's bit-3 DAC group with seven units in place of eight | b_law (1.064 to 1.071 % at the three corners, limit 0.5 %) |
| logic_step_reversed.patch | the operands of the trim search's final comparison swapped | logic_bench (99 failures of the self-checking bench) |

## Using the project

You need the tools of the chip machine on PATH (ngspice 45 with d_cosim, Magic, OpenVAF, Icarus Verilog, Yosys, OpenROAD and KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`) and the sign-off command `signoff`, which the project needs and does not ship. signoff also extracts the drawn core for the benches. signoff's last line is its verdict, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending.

On a fresh machine two commands do all the set-up. Each installs the Python packages of requirements.txt first.

| command | what it does |
|---|---|
| `make run` | the main job: draws and extracts the core, compiles the loop model that the configuration loads, then runs the whole circuit at tt from the enable edge (`signoff sim signoff/quadrature.toml osc --corner tt`) and prints its figures |
| `make test` | the measurement code's tests (pytest), as CI runs them |

Other targets:

| command | what it does |
|---|---|
| `make gds` | draws the core (layout/core.tcl in Magic), adds EXTBlock over its rppd bodies and runs scripts/layout_rules.py |
| `make layout` | `make gds`, then Magic's extraction through `signoff extract layout/extract.toml core` and the merge of each device's fingers into build/extracted/core_merged.spice |
| `make signoff` | `signoff run signoff/quadrature.toml`, every row at every corner |
| `make review` | the block benches of the design review at tt, and the restart after en toggles |
| `make review-slow` | the block operating points and the saturation margin of every transistor at the slow corner |
| `make crossings` | each block's shortest bench and osc (extracted core) at the four crossings of the ranges |
| `make spread` | the untrimmed frequency at code 16 and the trim over tt, ss, ff, sf and fs with typ, wcs and bcs passives (extracted core) |
| `make servo-range` | each offset servo's need at its z and its correction range over every process corner, -40 and 125 C, 3.0 and 3.6 V and codes 0, 16 and 31, with 30 mismatch samples a process, and the ratio of range to need (schematic, doc/notes/servo.md) |
| `make benchmark` | CPU time of one 100 us whole-circuit run with the extracted core on one thread |
| `make plot` | doc/osc_tt.png and doc/spectrum_tt.png from a `make run`, and doc/core_layout.png |
| `make model` | compiles the Verilog-A loop model into build/models/ |
| `make model-agc`, `make model-codes`, `make model-temp` | the model's long records: AGC settling over 1 ms, frequency over the 32 codes, frequency over temperature with the code held |
| `make model-plot` | doc/freq_code.png and doc/freq_temp.png from the records |
| `make logic` | the trim search's self-checking bench and reset test in Icarus |
| `make flow` | the trim search through the stock OpenROAD flow, with its slack at the slow and fast corners and its violations |
| `make search` | the whole circuit with the trim search acting, on transistors at tt (about 47 minutes of CPU) |

Every sign-off bench runs with ngspice's rshunt of 1 TOhm from each node to ground, because without it the start from en low was several times slower at the slow corner (doc/failures.rst). `scripts/spice_run CORNER DECK` runs any bench standalone at tt, slow, fast or a crossing written as PROCESS/PASSIVES/TEMP/VDD (for example ff/bcs/125/3.0). `scripts/spice_run` runs the schematic core. CI runs `.ci/run`, which installs the packages, calls `make test`, runs `make layout` and `make model`, runs `signoff run` whole on each configuration in signoff/ (signoff/quadrature.toml for the whole circuit, signoff/core.toml for the drawn core with DRC, LVS and coreac) and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| layout/ | the Magic script of the core (core.tcl) and the extraction configuration |
| benches/ | the sign-off benches (plain ngspice decks and their post scripts) and benches/review/, the block benches |
| oscillator/ | measurement and trim code (frequency, I/Q phase, amplitude, THD, envelope, trim rule, the oscillation point of the integrator benches) |
| tests/ | pytest cases of the measurement code and the layout scripts; inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| models/ | the Verilog-A loop model |
| rtl/ | the trim-search logic in SystemVerilog |
| flow/ | the OpenROAD flow configuration, constraints and timing script of the trim search |
| doc/ | datasheet, design review, design failures, block notes, plots and the layout picture |

## References

- Quadrature and multiphase oscillator with linear frequency control by the current gains of a CG-CFDOBA and a new CG-BCVA, with electronic control of the oscillation condition (journal article), sections 3 to 5.
- Realization of electronically tunable voltage-mode/current-mode quadrature sinusoidal oscillator using ZC-CG-CDBA, Microelectronics Journal, 2011, sections 3 and 4.
