# Output offset servo

Each output pair has a slow servo that removes its DC offset. An integrator's input offset comes out at the other integrator's output, so the I pair's servo (Xservo_i) senses outip and outin and injects at z2, and the Q pair's servo (Xservo_q) senses outqp and outqn and injects at z1. Each is circuits/servo.spice: a long-channel PMOS integrator on 1 pF, a PMOS follower whose 2 pF gives a pole near 150 kHz, and a PMOS transconductor with an NMOS mirror into z. The loop crosses over near 15 kHz, under 1 % of f0, so it changes nothing at 2 MHz but the small loss that its residual ripple puts on the integrator it feeds.

The transconductor's tail (XMT3, 1.25 uA) is the servo's range. Once the current that z needs is beyond it, the integrator rails and the pair keeps the rest of its offset, at 2R/B (about 60 kOhm) per microampere.

## Devices

| device | size | reason |
|---|---|---|
| XMNB | 1u/4u NMOS | 1:8 of the gain cell's 4u/2u nb diode, 1.25 uA into the PMOS reference |
| XMPB | 2u/4u PMOS | long reference diode, shared by the three tails |
| XMT1 | 0.5u/4u PMOS | 0.3 uA integrator tail, low Vsg on the pair for headroom at slow |
| XM1, XM2 | 2u/20u PMOS | 40 um2 each for offset, low gm, 0.2 V of linear range |
| XML1, XML2 | 2u/16u NMOS | 32 um2 mirror for low offset |
| XCI | 1 pF cap_cmim | integrator capacitor, crossover near 15 kHz |
| XMT2 | 1u/4u PMOS | 0.6 uA follower tail |
| XM3, XM4 | 1u/10u PMOS | follower with XM4's gate on its own output, low Vsg for the tail's headroom at slow |
| XML3, XML4 | 1u/8u NMOS | long follower mirror |
| XCP | 2 pF cap_cmim | follower pole near 150 kHz with the follower's 2 uS, turns the 2 MHz ripple off the loss axis |
| XMT3 | 2u/4u PMOS | 1.25 uA transconductor tail, sets the range |
| XM5, XM6 | 1u/8u PMOS | about 3 uS; XM6's gate on vcm |
| XML5, XML6 | 1u/8u NMOS | long mirror, high output resistance at z |
| XMPW, XMNS | 0.5u/40u PMOS, 2u/4u NMOS | disabled-state detector: XMNS's 2.5 uA overrides XMPW's 1 uA while biased |
| XMDA, XMDG, XMDZ | 0.5u/1u NMOS | hold a, g and z at vss while disabled, so that the operating point with en low converges |

## Need and range

You measure the servo's need and range with `make servo-range` (scripts/servo_range.py, three workers, schematic). The need bench (benches/review/servo_need.sp) is the whole loop from the same blocks as quadrature (bias, refgen, DAC at the code, both elements with C1, C2, R1 to R3 and the z1 dummy), with each servo opened: the bench defines an empty `servo`, so neither servo loads its pair or its z. z1 and z2 are held about vcm by voltage sources on a 3 x 3 grid of +/-20 mV. Each pair difference and each holding current is fitted as a plane in the two z levels, and the need of a servo is the current into its z at the point where both pairs read no DC difference. That point is the loop's own DC point with an ideal servo, because the I pair follows z1 alone, the Q pair z2 alone, and the rest of the loop has one DC solution once both are fixed. A fit that departs from its plane by more than 10 nA fails the condition.

vctl is held at the value where the AGC settles. The bench takes it as the vctl at which the DC conductances at z1 and z2 add to zero, since the AGC cancels the loss of both integrators with equal C1 and C2. At tt this gives 0.825 V, where the integ bench's oscillation point gives 0.79 V, because the gain cells' lag at 2 MHz makes up part of the loss. Over that 35 mV the need of either servo moves by less than 0.05 uA, while at 0.6 V, where the A2 stage is almost off, the I pair's servo would need 1.9 uA.

The range bench (benches/review/servo_range.sp) drives both servos from the bias block with the gain cells' nb diodes, with their inputs 100 mV apart both ways about the pair's common mode and their outputs held at the z level that the need bench found. The range of a servo is the smaller of the current that it sources and the current that it sinks.

The need contains the DC offset currents of both gain cells, the A2 stage through R3, the z1 dummy, and the input offsets of the gain cells' p nodes and of the buffers, which R1 and R2 turn into current. It does not contain any DC that the 2 MHz signal makes in the blocks (the A2 stage's HD2 through R3 is about 17 nA at its 0.25 % budget), the servo's own input offset (a few millivolts, under 0.1 uA), or junction leakage of the drawn core, since it runs on the schematic. The range comes from nominal devices only.

Passives move the need by 4 % or less (tt, fs and sf at 27 C and 3.3 V with wcs and bcs), so the sweep uses typical passives.

## Results

Every figure below is from the schematic with the servo of circuits/servo.spice, run by `scripts/servo_range.py 3 30` (what `make servo-range` runs) one commit before the benches were committed, with one folder a condition and a sample. In that run the range bench took vcm from refgen. Its range figures were checked again at every code-16 condition with the committed range bench, which sets vcm, and agree to within 1 nA. The committed need bench only adds vcm to its table. A positive need is a current that the servo must source into its z.

| condition | vctl | need_i at code 0 / 16 / 31 (uA) | need_q at code 0 / 16 / 31 (uA) | range, least of source and sink (uA) |
|---|---|---|---|---|
| tt/typ/27/3.3 | 0.825 | -0.05 | +0.20 | 1.248 |
| tt/wcs/27/3.3 | 0.802 | -0.06 | +0.18 | 1.248 |
| tt/bcs/27/3.3 | 0.854 | -0.06 | +0.23 | 1.248 |
| ss/typ/27/3.3 | 0.883 | -0.10 | +0.40 | 1.239 |
| ss/wcs/27/3.3 | 0.859 | -0.08 | +0.37 | 1.239 |
| ss/bcs/27/3.3 | 0.914 | -0.13 | +0.43 | 1.239 |
| ff/typ/27/3.3 | 0.766 | -0.01 | +0.01 | 1.257 |
| ff/wcs/27/3.3 | 0.744 | -0.03 | -0.01 | 1.257 |
| ff/bcs/27/3.3 | 0.793 | +0.01 | +0.03 | 1.257 |
| sf/typ/27/3.3 | 0.845 | -0.03 | -1.88 | 1.245 |
| sf/wcs/27/3.3 | 0.822 | -0.16 | -1.83 | 1.245 |
| sf/bcs/27/3.3 | 0.874 | +0.12 | -1.92 | 1.245 |
| fs/typ/27/3.3 | 0.804 | -0.07 | +2.29 | 1.252 |
| fs/wcs/27/3.3 | 0.780 | +0.05 | +2.21 | 1.252 |
| fs/bcs/27/3.3 | 0.833 | -0.23 | +2.39 | 1.252 |
| tt/typ/-40/3.0 | 0.819 | -0.26 / -0.15 / -0.04 | +0.34 / +0.45 / +0.55 | 1.178 |
| tt/typ/-40/3.6 | 0.813 | -0.44 / -0.21 / +0.01 | +0.70 / +0.93 / +1.13 | 1.247 |
| tt/typ/125/3.0 | 0.845 | +0.50 / +0.26 / +0.04 | -0.77 / -1.01 / -1.25 | 0.992 |
| tt/typ/125/3.6 | 0.838 | +0.32 / +0.19 / +0.06 | -0.44 / -0.58 / -0.71 | 1.178 |
| ss/typ/-40/3.0 | 0.876 | -0.38 / -0.22 / -0.08 | +0.47 / +0.62 / +0.76 | 1.089 |
| ss/typ/-40/3.6 | 0.869 | -0.55 / -0.28 / -0.02 | +0.84 / +1.11 / +1.36 | 1.238 |
| ss/typ/125/3.0 | 0.911 | +0.43 / +0.24 / +0.07 | -0.60 / -0.80 / -0.98 | 0.918 |
| ss/typ/125/3.6 | 0.903 | +0.25 / +0.18 / +0.10 | -0.26 / -0.34 / -0.42 | 1.192 |
| ff/typ/-40/3.0 | 0.762 | -0.15 / -0.08 / -0.01 | +0.21 / +0.27 / +0.33 | 1.222 |
| ff/typ/-40/3.6 | 0.756 | -0.33 / -0.15 / +0.03 | +0.56 / +0.74 / +0.91 | 1.257 |
| ff/typ/125/3.0 | 0.780 | +0.56 / +0.28 / +0.01 | -0.94 / -1.23 / -1.51 | 1.047 |
| ff/typ/125/3.6 | 0.773 | +0.38 / +0.19 / +0.02 | -0.61 / -0.81 / -0.99 | 1.158 |
| sf/typ/-40/3.0 | 0.841 | +0.29 / -0.10 / -0.47 | -1.25 / -1.65 / -2.02 | 1.199 |
| sf/typ/-40/3.6 | 0.834 | +0.12 / -0.17 / -0.43 | -0.90 / -1.19 / -1.46 | 1.243 |
| sf/typ/125/3.0 | 0.864 | +0.95 / +0.24 / -0.43 | -2.27 / -2.99 / -3.67 | 1.020 |
| sf/typ/125/3.6 | 0.857 | +0.78 / +0.17 / -0.40 | -1.95 / -2.57 / -3.15 | 1.162 |
| fs/typ/-40/3.0 | 0.797 | -0.81 / -0.20 / +0.38 | +1.94 / +2.55 / +3.12 | 1.141 |
| fs/typ/-40/3.6 | 0.791 | -0.99 / -0.25 / +0.44 | +2.32 / +3.05 / +3.73 | 1.251 |
| fs/typ/125/3.0 | 0.825 | +0.04 / +0.29 / +0.52 | +0.77 / +1.00 / +1.23 | 0.959 |
| fs/typ/125/3.6 | 0.818 | -0.15 / +0.21 / +0.55 | +1.11 / +1.46 / +1.79 | 1.192 |

The mismatch samples use the kit's mismatch sections with seeds 1 to 30 at 27 C and 3.3 V, code 16, for each process corner, with the vctl of that corner's nominal run:

| process | servo_i mean / sigma (uA) | servo_i samples (uA) | servo_q mean / sigma (uA) | servo_q samples (uA) |
|---|---|---|---|---|
| tt | +0.002 / 1.138 | -1.78 to +2.40 | +0.661 / 1.015 | -1.41 to +2.87 |
| ss | -0.069 / 1.072 | -1.82 to +2.23 | +0.834 / 0.938 | -1.07 to +2.89 |
| ff | +0.068 / 1.215 | -1.74 to +2.55 | +0.490 / 1.111 | -1.76 to +2.85 |
| sf | +0.027 / 1.137 | -1.70 to +2.35 | -1.413 / 1.028 | -3.49 to +0.79 |
| fs | -0.019 / 1.137 | -1.85 to +2.45 | +2.749 / 1.005 | +0.70 to +4.94 |

| servo | worst systematic need | 3 sigma, worst process | need | least range | ratio |
|---|---|---|---|---|---|
| servo_i (z2) | -0.99 uA (fs/typ/-40/3.6, code 0) | 3.65 uA | 4.64 uA | 0.92 uA (ss/typ/125/3.0, source) | 0.20 |
| servo_q (z1) | +3.74 uA (fs/typ/-40/3.6, code 31) | 3.33 uA | 7.07 uA | 0.92 uA (ss/typ/125/3.0, source) | 0.13 |

The ratio must be at least 2, so the range must be at least 14.1 uA at every condition. Neither servo meets it. Mismatch is the larger part for servo_i and about half for servo_q: at about 1.1 uA at 1 sigma it is five times the gain cell's own threshold-mismatch figure that the servo was sized for.

A whole-circuit run at tt with mismatch seed 4 (schematic, build/tune/osc_tt_seed4, 322 s), whose need at z1 is +2.87 uA, kept 100.4 mV on the Q pair and 1.7 mV on the I pair, with 313 / 291 mVpp and 2.24 % THD. The figure agrees with (2.87 - 1.25) uA times 60 kOhm. The pair_offset row passes this sample, because the servo bench closes the servo around a resistor with a 40 mV source and never meets the loop's own offsets.

## Resizing for range

The range is the transconductor's tail, and the transconductor must still be steered fully by the follower's output g. Sinking needs g low enough for XM5 to take the whole tail, and sourcing needs g about sqrt(2) Vov above vcm, where the follower runs out of headroom at 3.0 V. So the tail can only grow with XM5 and XM6 widened at the same overdrive, their gm grows with the tail, and the integrator must give up as much gain to keep the crossover below 1 % of f0 (17.5 kHz at the slow corner's 1.75 MHz).

| servo (benches/review/servo.sp and the range bench at the sweep's code-16 conditions, schematic) | servo_fc_hz tt / slow / fast | servo_loss_deg tt / slow / fast | least range |
|---|---|---|---|
| circuits/servo.spice | 14236 / 16204 / 11470 | 0.041 / 0.047 / 0.030 | 0.92 uA |
| 20 uA tail (XMT3 32u/4u), XM5, XM6, XML5, XML6 16u/8u, XM1, XM2 1u/40u, XCI 8 pF | 15281 / 16934 / 12510 | 0.072 / 0.153 / 0.057 | 14.2 uA (ss/typ/125/3.0, source) |
| 20 uA tail, XM5 4u/8u, XM6 16u/8u, XML5, XML6 8u/8u, XCI 8 pF | 18773 / 21037 / 15367 | 0.070 / 0.080 / 0.054 | 7.4 uA (ss/typ/125/3.0, sink) |

The first candidate just meets the ratio over the sweep's conditions at code 16 (14.2 uA against 14.1 uA, ratios 3.07 for servo_i and 2.01 for servo_q), but it is not taken into circuits/servo.spice yet, for four reasons:

- its loss on the integrator is 0.15 deg at slow, three times today's;
- XMT1 is 36 mV out of saturation at slow with the longer pair;
- the integrator slews at 0.3 uA into 8 pF, eight times slower than today, and a and g start from vss after en rises, so the servo sinks its whole 20 uA from z for tens of microseconds of the start;
- XML6 and XM6 at 10 uA each load z with about ten times today's output conductance, which servo.sp does not show and which counts against integrator 1's loss budget.

A servo for this range therefore needs its start level set near vcm while en is low and a cascoded output, as well as the wider transconductor. The second candidate shows that an unequal pair does not widen g's window enough.

## Sign-off row

A command bench a corner could hold the ratio: the nominal need with the vctl search (about 25 s of CPU), the range (2 s) and 30 own mismatch samples from the nominal run's nodesets and vctl (about 4.5 s each), printing the ratio of the range to the nominal need plus 3 sigma. That is about 160 s of CPU a corner, 8 minutes for tt, slow and fast, so it was not built, and with today's servo it would read about 0.2 at every corner.
