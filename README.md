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

Each gain cell's output pair is split into the DAC's groups, each with its own tail, and its diodes carry a fixed fraction of iset, so B = (50 + code)/66 times its code-16 value at any inversion level and over temperature. A slow servo on each output pair removes its DC offset. Because each integrator's input offset comes out at the other integrator's output, the I pair's servo corrects at z2 and the Q pair's at z1. A 40 fF lead capacitor across R1 takes back most of the gain cell's delay.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V (3.0 to 3.6), 0 V | analog supply; vss is the substrate |
| en | input | 3.3 V CMOS | enable; its rising edge starts the oscillator |
| code4 to code0 | input | 3.3 V CMOS | trim code, binary; 16 is the mid code |
| iref | input | 10 uA into the pin | reference current for the DAC and every bias |
| vref | input | 1.2 V, gate load only | amplitude reference |
| outip, outin | output | vcm +/- 100 mV | I pair |
| outqp, outqn | output | vcm +/- 100 mV | Q pair, leading I by 90 deg |
| vcm | output | 1.35 V, gate loads only | common mode for the next stage |

The outputs are specified into 2 pF to vss on each pin and 40 kOhm across each pair. While en is low every bias current is off and vctl is preset to excess gain.

## Results

Every figure below is from the schematic, because no layout is drawn yet. The osc, osctrim, trim and integ rows come from `signoff sim signoff/quadrature.toml BENCH --corner CORNER` runs of this revision (integ with 30 mismatch samples at slow and fast, and its nominal point at tt). The stab row is from `signoff sim ... stab` at each corner with the first-cut gain cell, and the pn row from the first cut's sign-off run; neither has been rerun since. The drift row is from `signoff sim signoff/quadrature.toml drift` at tt, slow and fast after the A2 stage's disable pull-up was lengthened (doc/failures.rst). The CI run of the revision before it (`.ci/run` on a clean clone, SIGNOFF OPEN, 2265 s on 8 cores) gives every other figure again. "Open" rows stand in signoff/pending with their reason.

| row | limit | tt | slow | fast | state |
|---|---|---|---|---|---|
| frequency at code 16 (osc) | 1.9 to 2.1 MHz at tt, 1.6 to 2.5 at corners | 1.920 MHz | 1.700 MHz | 2.163 MHz | met |
| I/Q phase error (osc) | 2 deg | 0.39 deg | 0.06 deg | 0.93 deg | met on the schematic; the extracted core is not drawn |
| I/Q phase error, 30 mismatch samples (integ) | 2 deg | 0.40 deg at the nominal point | 0.55 deg worst | 1.60 deg worst | met |
| I/Q amplitude ratio, 30 samples (integ) | reported | 1.039 nominal | 1.024 to 1.052 | 1.037 to 1.061 | sigma 0.8 and 0.6 % |
| amplitude I / Q (osc) | 360 to 440 mVpp | 416 / 402 | 419 / 406 | 409 / 391 | met |
| THD, worst output (osc) | 1 % (stretch 0.3 %) | 0.52 % | 0.54 % | 0.67 % | met; stretch missed |
| settled within 10 % (osc) | 40 us | 27.1 us | 15.9 us | 13.9 us | met; the envelope peaks at 4.1 to 4.6 times its final value |
| envelope ringing, last 20 us (osc) | 2 % | 0.006 % | 0.006 % | 0.015 % | met |
| pair DC offset I / Q (osc) | 20 mV | -1.0 / 1.2 mV | -0.7 / 1.2 mV | -1.7 / 0.7 mV | met; 7.3 mV worst of 30 samples on the servo bench |
| error after the one-step trim (trim, osctrim) | 2 % | 0.25 % (code 19) | 0.34 % (code 28) | 0.22 % (code 10) | met |
| drift with the code held (drift) | 4 % | 0.54 to 1.59 % (code 19) | 0.03 to 2.32 % (code 28) | 0.55 to 1.63 % (code 10) | met |
| power (osc) | 3 mW at tt | 2.52 mW | 2.17 mW | 2.96 mW | met |
| least phase margin (stab) | 45 deg | 59.7 deg | 60.8 deg | 57.0 deg | met |
| phase noise at 100 kHz, Leeson estimate (pn) | -125 dBc/Hz, stretch | -90.5 dBc/Hz | -91.4 dBc/Hz | -89.6 dBc/Hz | estimate of the first cut, missed |
| 2 MHz on vcm (osc) | 0.5 mV | 0.19 mV | 0.15 mV | 0.23 mV | met |
| phase error at the trimmed code (osctrim) | 2 deg | 0.41 deg (code 19) | 0.09 deg (code 28) | 0.87 deg (code 11) | met |

The trim row at tt is taken from the osctrim run (code 19, 2.005 MHz), because the trim run itself timed out on an overloaded machine; the CI run gives it on its own. osctrim picks code 11 at fast where trim picks code 10, because its code-16 run differs in length from trim's. The stab bench reads the loop gain of the buffer's follower and inverter with the cfdoba's loads, of the bias block's vref/Rset converter, of the refgen loop and of the offset servo with the oscillator's DC gain as a resistor. The AGC loop is shown by the envelope's settling rather than by a loop-gain run. The drift row is held at -40 and 125 C and at 3.0 and 3.6 V with the code found at 27 C and 3.3 V. The phase noise figure is an estimate from open-loop .noise and Leeson's relation with Q = 1, because ngspice has no periodic noise analysis. The pn bench still opens the loop at R2 with its DC point closed through an inductor, and with the rebuilt gain cell that operating point looks latched (R1's noise reads near zero), so its figure is not trusted on this revision.

The untrimmed spread over process and passives (`make spread`) and the crossings (`make crossings`) are built as make targets but have not been run on this revision.

![Start-up and steady state at tt](doc/osc_tt.png)

The plot is made by `scripts/plot_osc.py` from an osc run at tt of the first cut and has not been remade. One 100 us osc run at tt took 349 s of CPU on one thread on this revision before the gain cell was rebuilt (measured in a script with resource usage, with two runs at once), against an aim of 3 minutes. About half of the transistors are DAC units.

Not built yet, and listed in signoff/pending: the drawn core and its extraction, the Verilog-A model, the trim-search logic with its flow, and the four planted faults.

## Using the project

You need the tools of the chip machine on PATH (ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which the project needs and does not ship. signoff's last line is its verdict, and only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending.

On a fresh machine two commands do all the set-up. Each installs the Python packages of requirements.txt first.

| command | what it does |
|---|---|
| `make run` | the main job: the whole circuit at tt from the enable edge, printing its figures |
| `make test` | the measurement code's tests (pytest), as CI runs them |

Other targets:

| command | what it does |
|---|---|
| `make signoff` | `signoff run signoff/quadrature.toml`, every row at every corner |
| `make review` | the block benches of the design review at tt, and the restart after en toggles |
| `make review-slow` | the block operating points and the saturation margin of every transistor at the slow corner |
| `make crossings` | each block's shortest bench and osc at the four crossings of the ranges |
| `make spread` | the untrimmed frequency at code 16 and the trim over tt, ss, ff, sf and fs with typ, wcs and bcs passives |
| `make benchmark` | CPU time of one 100 us whole-circuit run on one thread |
| `make plot` | doc/osc_tt.png from a `make run` |

Every sign-off bench runs with ngspice's rshunt of 1 TOhm from each node to ground, because without it the start from en low was several times slower at the slow corner (doc/failures.rst). `scripts/spice_run CORNER DECK` runs any bench standalone at tt, slow, fast or a crossing written as PROCESS/PASSIVES/TEMP/VDD (for example ff/bcs/125/3.0). CI runs `.ci/run`, which installs the packages, calls `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| benches/ | the sign-off benches (plain ngspice decks and their post scripts) and benches/review/, the block benches |
| oscillator/ | measurement and trim code (frequency, I/Q phase, amplitude, THD, envelope, trim rule, the oscillation point of the integrator benches) |
| tests/ | pytest cases of the measurement code; inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design failures, block notes and the start-up plot |

## References

- Quadrature and multiphase oscillator with linear frequency control by the current gains of a CG-CFDOBA and a new CG-BCVA, with electronic control of the oscillation condition (journal article), sections 3 to 5.
- Realization of electronically tunable voltage-mode/current-mode quadrature sinusoidal oscillator using ZC-CG-CDBA, Microelectronics Journal, 2011, sections 3 and 4.
