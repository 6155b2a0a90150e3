# Trim-search interface

The trim search runs in 1.2 V logic (vddd) and needs the oscillator's frequency as a logic clock and a way to set the code of the 3.3 V DAC. `quadtrim` is the macro with that interface. It contains `quadrature` unchanged, a squarer of the I pair, one down-shifter for the squared I output and five up-shifters for the code bits.

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.3 V (3.0 to 3.6), 0 V | analog supply |
| vddd | supply | 1.2 V (1.08 to 1.32) | logic supply, for the shifters' logic side |
| en | input | 3.3 V CMOS | enable of the oscillator and the squarer |
| iref, vref | input | 10 uA, 1.2 V | as for `quadrature` |
| ckosc | output | vddd CMOS | the I pair squared, high while outip is above outin |
| codel4 to codel0 | input | vddd CMOS | trim code from the logic, binary |
| outip, outin, outqp, outqn, vcm | output | | as for `quadrature` |

While en is low the squarer draws no current and ckosc is low. The shifters draw leakage only in either state.

## Squarer

`circuits/squarer.spice` is a continuous-time comparator with hysteresis. A PMOS pair (4u/1u, well on its tail) takes outip and outin, because with the inputs at 1.35 V a PMOS pair leaves its tail about 0.5 V of headroom at the slow corner, where an NMOS pair would leave less than 0.2 V. Its loads are NMOS diodes with a cross-coupled pair of 1.2 times their size. The side that carries the larger current then holds the other side off until its current exceeds 1.2 times its own, which gives a trip point on either side of zero. A second stage copies each diode current, turns the pair into one output through a PMOS mirror and drives two inverters.

The bias comes from the macro's iref diodes (two 2u/4u devices in `bias`): a 1u/8u copy gives about 1.25 uA through an enable switch into a PMOS reference, and the tail runs at twice that. The squarer takes 5 to 7.7 uA in all.

The inputs are the I pair itself, which also drives 2 pF on each pin, 40 kOhm across the pair and the AGC, so any charge that the squarer kicks back lands on I and not on Q. The pair's drains move by only part of a diode's Vgs when the stage trips, and the pair's gates are small (4u/1u), so the kick is tens of microvolts. The block bench reads it as the difference between a loaded buffer pair and an unloaded twin driven by the same sine.

| device | size | reason |
|---|---|---|
| XMNB | 1u/8u | 1:8 of the iref diodes, about 1.25 uA |
| XMPB, XMPT | 2u/4u, 4u/4u | reference and a tail of twice its current |
| XMP1, XMP2 | 4u/1u | 4 um2 for offset, with a few fF of gate on the I pair |
| XMN3, XMN4 | 2u/2u | load diodes, 4 um2 for matching |
| XMN5, XMN6 | 2.4u/2u | 1.2 times the diodes, sets the hysteresis |
| XMN7, XMN8 | 2u/2u | copies of the diodes, equal pull-up and pull-down of o2 |
| XMP9, XMP10 | 4u/1u | mirror of the second stage |
| inverters | 1u/0.4u and 0.5u/0.45u, then twice that | o2 moves at a few uA, so the first inverter is small |
| XMPD, XMDA, XMDB, XMDO | minimum | hold the reference at vdd and every inner node at vss while en is low |

## Level shifters

The down-shifter (`circuits/downshift.spice`) has two thick-oxide NMOS pull-downs driven by the squarer's output and its complement at 3.3 V, and a cross-coupled thin-oxide PMOS latch on vddd. With 3.3 V on their gates the pull-downs overpower the minimum latch at every corner. A thin-oxide inverter on vddd buffers the latch node into ckosc.

The up-shifter (`circuits/upshift.spice`) is the mirror image. A thin-oxide inverter on vddd makes the complement of the code bit, and two thick-oxide NMOS pull-downs, driven at vddd, flip a cross-coupled thick-oxide PMOS latch on vdd. At the slow corner the pull-downs see 1.08 V against a threshold near 0.64 V (4u/0.45u hv NMOS, -40 C, ss), so they are wide, and the latch devices are 0.5u/2u, which keeps their current about a tenth of the pull-downs'. A thick-oxide inverter on vdd drives the DAC's code input. The five bits use five instances of the cell.

| device | size | reason |
|---|---|---|
| down-shifter XMNA, XMNB | hv 1u/0.45u | 3.3 V on the gate, far stronger than the latch |
| down-shifter XMPA, XMPB | lv 0.3u/0.13u | minimum latch on vddd |
| down-shifter output | lv 1u/0.13u and 0.5u/0.13u | drives the logic input and its wire |
| up-shifter XMNA, XMNB | hv 4u/0.45u | about 0.4 V of overdrive at slow |
| up-shifter XMPA, XMPB | hv 0.5u/2u | weak against the pull-downs |
| up-shifter output | hv 1u/0.4u and 0.5u/0.45u | drives one DAC switch input |

## Block bench

`benches/review/trimio.sp` drives each squarer from a copy of the core's output buffer pair (`circuits/buffer.spice`) with the product load (2 pF on each pin, 40 kOhm across, R2 on outin and the 50 fF route to the AGC), at 1.6, 2 and 2.9 MHz with 200 mV peak differential. An unloaded twin of each pair runs from the same sine, and the kick is the largest difference between the two on either pin after the enable edge. `benches/trimio_post.py` reads the same pairs and gives the phase and the distortion that the squarer adds to the I pair, from their fundamentals and harmonics 2 to 10. The hysteresis comes from a slow differential triangle, and the shifters from edges at vddd or vdd through 1 kOhm into a logic input or a DAC switch input. A second up-shifter runs with its input and its vddd inverter at 80 % of the corner's vddd, which at slow is 0.864 V.

Each corner was run with `signoff sim signoff/quadrature.toml trimio --corner CORNER --out build/signoff/trimio_CORNER` (schematic of the three cells). The delays are from the differential zero crossing to ckosc at half vddd, so they include the hysteresis and the down-shifter.

| figure | tt | slow | fast |
|---|---|---|---|
| delay rising / falling at 1.6 MHz, ns | 57.2 / 56.3 | 54.4 / 53.7 | 61.4 / 60.2 |
| delay rising / falling at 2 MHz, ns | 52.2 / 51.2 | 49.7 / 48.9 | 56.1 / 54.8 |
| delay rising / falling at 2.9 MHz, ns | 45.3 / 44.2 | 43.1 / 42.2 | 48.6 / 47.2 |
| duty of ckosc at 1.6 / 2 / 2.9 MHz, % | 49.77 / 49.69 / 49.56 | 49.82 / 49.75 / 49.63 | 49.68 / 49.60 / 49.42 |
| squarer current at 1.6 / 2 / 2.9 MHz, uA | 5.60 / 5.85 / 6.36 | 4.98 / 5.11 / 5.39 | 6.43 / 6.83 / 7.68 |
| squarer current with en low, nA | 0.18 | 0.17 | 1.38 |
| hysteresis, mV (trip point centre, mV) | 39.6 (0.04) | 35.0 (0.03) | 45.4 (0.07) |
| peak kick at 1.6 / 2 / 2.9 MHz, uV | 51.5 / 58.7 / 73.1 | 49.4 / 56.9 / 71.2 | 48.3 / 54.7 / 69.5 |
| phase added to I at 1.6 / 2 / 2.9 MHz, mdeg | -0.63 / -1.04 / -2.57 | -0.49 / -0.81 / -1.99 | -0.95 / -1.56 / -3.86 |
| distortion added to I at 1.6 / 2 / 2.9 MHz, % | 0.0064 / 0.0095 / 0.0160 | 0.0056 / 0.0082 / 0.0142 | 0.0075 / 0.0108 / 0.0170 |
| down-shifter delay rising / falling, ns | 0.07 / 0.23 | 0.09 / 0.31 | 0.06 / 0.20 |
| up-shifter delay rising / falling, ns | 0.93 / 1.82 | 1.24 / 2.28 | 0.68 / 1.69 |
| up-shifter at 80 % of vddd, rising / falling, ns | 1.35 / 2.37 | 5.72 / 6.41 | 1.00 / 1.93 |
| down-shifter static current, both supplies and states, nA | 0.19 | 0.05 | 30.3 |
| up-shifter static current, both supplies and states, nA | 0.17 | 0.11 | 13.8 |

The phase that the squarer adds to I is under 4 mdeg, against the 2 deg limit of the quadrature, and the distortion it adds is under 0.02 %. The duty cycle stays within 0.6 % of 50 % without mismatch. The static currents at fast are the leakage of the thin-oxide devices at 125 C.

Under mismatch the trip points move by the offset of the pair and its loads, and each millivolt moves the duty by about 0.16 % at 200 mV peak. `python3 scripts/squarer_offset.py 30` runs benches/review/squarer_offset.sp over 30 samples of the kit's MOS mismatch at tt, with one squarer on the slow triangle and another, with its own draw, on a 2 MHz pair through 100 Ohm (schematic):

| figure | mean | sigma | least | greatest |
|---|---|---|---|---|
| trip point centre, mV | -0.06 | 5.06 | -11.06 | 10.96 |
| hysteresis, mV | 39.4 | 6.4 | 23.9 | 52.0 |
| duty of ckosc at 2 MHz, % | 50.11 | 0.75 | 48.41 | 51.53 |

The search counts rising edges only, so the duty does not enter the frequency it measures.

## Trim search on transistors

`benches/search.sp` runs `quadtrim` with the extracted core (build/extracted/core_merged.spice) and the schematics of the other blocks, at tt, with `rtl/trim_search.sv` in Icarus through ngspice's d_cosim. The logic's inputs pass adc_bridge models with their threshold at half vddd and 50 ps delays, and its outputs dac_bridge models with 200 ps edges, which drive the code bits through 1 kOhm into the up-shifters. d_cosim itself adds 200 ps. The bench's 16 MHz clock has 2 ns edges through 1 kOhm. Reset is released at 1 us, en rises at 3 us, start at 33 us, and the run ends at 183 us. `scripts/search.py` (`make search`) compiles the RTL with a 1 ns/1 ps timescale, runs the deck, reads the code from codel4 to codel0 after done, and measures the frequency of the I pair from 2 us after done to the end of the run (oscillator/measure.py). It exits non-zero if the run fails or the error exceeds 2 %.

The run at tt was made with `python3 scripts/search.py tt`, which is what `make search` runs after `make layout` (extracted core, with the RTL as it stands in this revision). The search took seven counts of about 18.3 us each and settled on code 17:

| from | code | count |
|---|---|---|
| 33.3 us (busy rises) | 16 | trial of bit 4, slow, kept |
| 51.7 us | 24 | trial of bit 3, fast, cleared |
| 68.5 us | 20 | trial of bit 2, fast, cleared |
| 86.2 us | 18 | trial of bit 1, fast, cleared |
| 104.5 us | 17 | trial of bit 0, slow, kept, then counted again |
| 141.6 us | 18 | recount of the code above |
| 159.8 us (done rises) | 17 | nearer the target, held |

| figure | value |
|---|---|
| code after done | 17 |
| frequency of the I pair from 161.8 to 183 us | 1.99593 MHz |
| error from 2 MHz | -0.20 % |
| fault | low throughout |
| CPU time of the run, one thread | 2829 s |

Code 17 is also what the one-step trim picks at tt (1.995 MHz in the trim bench), and by the linear B law code 18 lies about 1.3 % above 2 MHz.

The run takes 47 minutes of CPU, about seven times the rate of an osc run. Runs of the first 10 us of the same deck show where the time goes: 55 s with the clock held low and the squarer disabled, 69 s with the squarer running, 105 s with the clock running and 124 s with both. The 2 ns edges of the 16 MHz clock put four breakpoints into every 62.5 ns, after each of which the solver restarts with short steps. A 10 fF capacitor on the clock pin made the first 10 us take 200 s (doc/failures.rst), so the pin has none.

Not run: the search at slow and fast, the search under mismatch, and the search with the oscillator disturbed. The logic's own benches cover the disturbed cases.
