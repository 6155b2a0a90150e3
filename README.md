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

   iref -> bias -> iset = vref/Rset        code -> dac -> ib = (50 + code) iu      B = ib/iset
   vref -> refgen -> vcm, vcm +/- d        outip outin outqp outqn -> agc -> vctl -> A2
```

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

@RESULTS@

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
| `make benchmark` | CPU time of one 100 us whole-circuit run on one thread |
| `make plot` | doc/osc_tt.png from a `make run` |

`scripts/spice_run CORNER DECK` runs any bench standalone at tt, slow, fast or a crossing written as PROCESS/PASSIVES/TEMP/VDD (for example ff/bcs/125/3.0). CI runs `.ci/run`, which installs the packages, calls `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE with the reason for each size beside the device |
| benches/ | the sign-off benches (plain ngspice decks and their post scripts) and benches/review/, the block benches |
| oscillator/ | measurement and trim code (frequency, I/Q phase, amplitude, THD, envelope, trim rule, opened-loop reading) |
| tests/ | pytest cases of the measurement code; inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design failures, block notes and the start-up plot |

## References

- Quadrature and multiphase oscillator with linear frequency control by the current gains of a CG-CFDOBA and a new CG-BCVA, with electronic control of the oscillation condition (journal article), sections 3 to 5.
- Realization of electronically tunable voltage-mode/current-mode quadrature sinusoidal oscillator using ZC-CG-CDBA, Microelectronics Journal, 2011, sections 3 and 4.
