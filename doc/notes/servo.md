# Output offset servo

Each output pair has a slow servo that removes its DC offset. An integrator's input offset comes out at the other integrator's output, so the I pair's servo (Xservo_i) senses outip and outin and injects at z2, and the Q pair's servo (Xservo_q) senses outqp and outqn and injects at z1. Each is circuits/servo.spice: a long-channel PMOS integrator on 9.4 pF, a PMOS follower whose 2 pF gives a pole near 150 kHz, and a transconductor whose PMOS pair is mirrored 1:4 into z through cascodes. The loop crosses over near 12 kHz, under 1 % of f0, so it changes nothing at 2 MHz but the small loss that its residual ripple puts on the integrator it feeds.

The transconductor's 5 uA tail, mirrored 1:4 on each side, is the servo's range: about 20 uA either way. The sinking side is the NMOS mirror of XM5's current, the sourcing side XM6's current through a second NMOS mirror and a PMOS mirror. Both output devices are cascoded with their gates on vcm, so z sees about 2.6 nS, and both cascodes stay saturated at slow because vcm sits 1.65 V under vdd and 1.35 V above vss. The transconductor's gain is 13 times the first servo's, so the integrator's gm is a third of it and its capacitor nine times larger. Its pair stays at 1u/24u, because a longer pair couples enough 2 MHz through its gate capacitance to triple the servo's loss on the integrator.

Once the current that z needs is beyond the range, the integrator rails and the pair keeps the rest of its offset, at 2R/B (about 60 kOhm) per microampere.

### Start

While en is low the bias is off, vcm is at vss, and node off is pulled to vdd by XMPW and, within about 1 us of the bias going away, by XMRU, which a bias detector (XMRP against XMRN on nb) turns on through an inverter. Without XMRU an en pulse of a few microseconds left off too low, and the servo restarted from a state that was no longer neutral (doc/failures.rst). Off turns on XMDA, XMDG and XMDZ, which hold the integrator output a, the follower output g and z at vcm. With g on vcm the transconductor is balanced, so the servo starts from a neutral state. After the enable edge off can fall only once vcm has passed the threshold of XMNV, and XMNS then discharges the 5.4 pF of XCO at about 0.25 V/us. The switches let go gradually as off falls through vcm plus their threshold, about 1.5 us after vcm has settled at slow.

The release is checked by benches/review/servo_release.sp, the bias block, refgen and one servo around a 60 kOhm plant with no offset, run for 20 us with the edge at 3 us (schematic, one run a corner with corners.header):

| corner | vcm settled within 5 mV | off at 2.2 V | current into z at balance | most current into z |
|---|---|---|---|---|
| tt | 5.70 us | 7.40 us | +0.45 uA | +0.64 uA |
| slow | 6.13 us | 7.05 us | +0.45 uA | +0.56 uA |
| fast | 5.95 us | 7.49 us | +0.45 uA | +0.77 uA |

The 0.45 uA at balance is the systematic offset of the output mirrors, which the integrator takes out once it is released. Before XMNV was added, off started to fall at the edge, and at slow the switches had let go while vcm was still rising: a stayed at 1.15 V with vcm at 1.35 V and the servo sank 7.2 uA from z.

## Devices

| device | size | reason |
|---|---|---|
| XMNB | 1u/4u NMOS | 1:8 of the gain cell's 4u/2u nb diode, 1.25 uA into the PMOS reference |
| XMPB | 4u/4u PMOS | low-density reference, so every tail keeps headroom at slow |
| XMT1 | 0.5u/6.5u PMOS | 0.09 uA integrator tail, low gm on the pair; 0.5 um wide for its contacts |
| XM1, XM2 | 1u/24u PMOS | 24 um2 each for offset, short enough that the 2 MHz gate feedthrough stays small |
| XML1, XML2 | 2u/16u NMOS | 32 um2 mirror for low offset |
| XCI1 to XCI7 | 7 x 1.35 pF cap_cmim | integrator capacitor, 9.4 pF, crossover near 12 kHz |
| XMT2 | 2u/4u PMOS | 0.6 uA follower tail |
| XM3, XM4 | 1u/10u PMOS | follower with XM4's gate on its own output, low Vsg for the tail's headroom at slow |
| XML3, XML4 | 1u/8u NMOS | long follower mirror |
| XCPA to XCPD | 4 x 0.5 pF cap_cmim | follower pole near 150 kHz with the follower's 2 uS, turns the 2 MHz ripple off the loss axis |
| XMT3 | 16u/4u PMOS | 5 uA transconductor tail |
| XM5, XM6 | 3u/4u PMOS | about 10 uS each, steered fully within the follower's swing at slow; XM6's gate on vcm |
| XML5, XML7 | 2u/4u NMOS | diodes of the two NMOS mirrors |
| XML6, XML8 | 8u/4u NMOS | 1:4 copies, XML6 sinks from z, XML8 feeds the PMOS mirror |
| XMP7, XMP8 | 8u/4u PMOS | PMOS mirror that sources into z |
| XMNC | 8u/2u NMOS | cascode of XML6, gate on vcm |
| XMPC | 16u/2u PMOS | cascode of XMP8, gate on vcm, well on its source for headroom at slow |
| XMPW | 0.5u/40u PMOS | weak pull-up on off, about 1 uA |
| XMRP, XMRN | 0.5u/40u PMOS, 1u/1u NMOS | bias detector: u is high only while nb is off |
| XMIP, XMIN | 1u/0.4u, 1u/0.45u | minimum-length inverter of u |
| XMRU | 2u/0.4u PMOS | lifts off to vdd within about 1 us once the bias has gone |
| XMNV, XMNS | 2u/1u, 2u/4u NMOS | pull off down with 2.5 uA once vcm is up and the bias is on |
| XCOA to XCOD | 4 x 1.35 pF cap_cmim | delay of the release, 5.4 pF |
| XMDA, XMDG, XMDZ | 1u/1u NMOS | hold a, g and z at vcm while off is high |

The same devices are drawn in proc draw_servo of layout/core.tcl, with the wide devices split into fingers.

## Servo bench

benches/review/servo.sp closes one servo around a 60 kOhm resistor with a 40 mV offset source in series with its pair, and a second copy whose pair follows z through a DC-only filter reads the output admittance at z with an AC source across its output. It prints the crossover, the loss that the 2 MHz ripple puts on the integrator (servo_loss_deg), the output conductance at z and its cost on an integrator of 2.4 pF (gout_loss_deg = gout/(2 pi f C) in degrees), and the saturation margin of every transistor in the signal path. The figures below are from `signoff sim signoff/quadrature.toml servo --corner CORNER --schematic --samples 0` on this servo, and the pair_offset row from the same bench with 30 samples at each corner:

| figure | tt | slow | fast |
|---|---|---|---|
| servo_fc_hz | 12326 | 14096 | 9819 |
| servo_loss_deg | 0.035 | 0.040 | 0.025 |
| gout_ns | 2.60 | 3.26 | 2.27 |
| gout_loss_deg | 0.0049 | 0.0062 | 0.0043 |
| margin_least (XML6) | 0.120 V | 0.085 V | 0.146 V |
| pair_offset, worst of 30 samples | 9.60 mV | 9.18 mV | 9.96 mV |

## Drawn servo

proc draw_servo of layout/core.tcl draws the same devices, with the wide ones in fingers and the capacitors as rows of units. The core grows from 572 x 397 um to 584 x 496 um. `make layout` passes its latch-up and wide-metal checks, and `signoff run signoff/core.toml` ends SIGNOFF PASS with the extracted core:

| coreac, unsigned (extracted core) | tt | slow | fast |
|---|---|---|---|
| first servo (CI run of 0916015) | 0.35 deg | 1.06 deg | 0.85 deg |
| this servo | 0.22 deg | 0.91 deg | 1.06 deg |

The figure falls by 0.13 and 0.15 deg at tt and slow and rises by 0.21 deg at fast, where it reads +1.056 deg signed. At fast the schematic core reads -1.28 deg with the first servo and -1.31 deg with this one (benches/integ.sp on the schematic, build/tune/coreac), and moving the extracted coupling of the servos' nets to z1 and z2 onto ground changes the extracted figure from 1.056 to 1.054 deg. The shift therefore comes from the redrawn core's wiring elsewhere, which was not traced further.

## Need and range

You measure the servo's need and range with `make servo-range` (scripts/servo_range.py, three workers, schematic). The need bench (benches/review/servo_need.sp) is the whole loop from the same blocks as quadrature (bias, refgen, DAC at the code, both elements with C1, C2, R1 to R3 and the z1 dummy), with each servo opened: the bench defines an empty `servo`, so neither servo loads its pair or its z. z1 and z2 are held about vcm by voltage sources on a 3 x 3 grid of +/-20 mV. Each pair difference and each holding current is fitted as a plane in the two z levels, and the need of a servo is the current into its z at the point where both pairs read no DC difference. That point is the loop's own DC point with an ideal servo, because the I pair follows z1 alone, the Q pair z2 alone, and the rest of the loop has one DC solution once both are fixed. A fit that departs from its plane by more than 10 nA fails the condition.

vctl is held at the value where the AGC settles. The bench takes it as the vctl at which the DC conductances at z1 and z2 add to zero, since the AGC cancels the loss of both integrators with equal C1 and C2. At tt this gives 0.825 V, where the integ bench's oscillation point gives 0.79 V, because the gain cells' lag at 2 MHz makes up part of the loss. Over that 35 mV the need of either servo moves by less than 0.05 uA, while at 0.6 V, where the A2 stage is almost off, the I pair's servo would need 1.9 uA.

The range bench (benches/review/servo_range.sp) drives both servos from the bias block with the gain cells' nb diodes, with their inputs 100 mV apart both ways about the pair's common mode and their outputs held at the z level that the need bench found. The range of a servo is the smaller of the current that it sources and the current that it sinks.

The need contains the DC offset currents of both gain cells, the A2 stage through R3, the z1 dummy, and the input offsets of the gain cells' p nodes and of the buffers, which R1 and R2 turn into current. It does not contain any DC that the 2 MHz signal makes in the blocks (the A2 stage's HD2 through R3 is about 17 nA at its 0.25 % budget), the servo's own input offset (a few millivolts, under 0.1 uA), or junction leakage of the drawn core, since it runs on the schematic. The range comes from nominal devices only.

Passives move the need by 4 % or less (tt, fs and sf at 27 C and 3.3 V with wcs and bcs), so the sweep uses typical passives.

## Results

Every figure below is from the schematic with the servo of circuits/servo.spice as committed in 075a059, run by `scripts/servo_range.py 2 30` (the sweep of `make servo-range` with two workers), 17.4 minutes on two cores and 34.2 CPU-minutes, with 0 failures. The needs do not depend on the servo, because the need bench opens it, and they agree with those of the first servo's run to every digit printed there. A positive need is a current that the servo must source into its z.

| condition | vctl | need_i at code 0 / 16 / 31 (uA) | need_q at code 0 / 16 / 31 (uA) | range, least of source and sink (uA) |
|---|---|---|---|---|
| tt/typ/27/3.3 | 0.825 | -0.054 | +0.204 | 19.965 |
| tt/wcs/27/3.3 | 0.802 | -0.055 | +0.183 | 19.966 |
| tt/bcs/27/3.3 | 0.854 | -0.057 | +0.228 | 19.965 |
| ss/typ/27/3.3 | 0.883 | -0.100 | +0.398 | 19.294 |
| ss/wcs/27/3.3 | 0.859 | -0.082 | +0.373 | 19.295 |
| ss/bcs/27/3.3 | 0.914 | -0.126 | +0.427 | 19.293 |
| ff/typ/27/3.3 | 0.766 | -0.011 | +0.009 | 20.440 |
| ff/wcs/27/3.3 | 0.744 | -0.030 | -0.009 | 20.441 |
| ff/bcs/27/3.3 | 0.793 | +0.009 | +0.029 | 20.440 |
| sf/typ/27/3.3 | 0.845 | -0.034 | -1.875 | 19.663 |
| sf/wcs/27/3.3 | 0.822 | -0.157 | -1.834 | 19.664 |
| sf/bcs/27/3.3 | 0.874 | +0.117 | -1.921 | 19.663 |
| fs/typ/27/3.3 | 0.804 | -0.074 | +2.295 | 20.223 |
| fs/wcs/27/3.3 | 0.780 | +0.048 | +2.211 | 20.224 |
| fs/bcs/27/3.3 | 0.833 | -0.229 | +2.391 | 20.223 |
| tt/typ/-40/3.0 | 0.819 | -0.263 / -0.150 / -0.044 | +0.339 / +0.446 / +0.545 | 19.567 |
| tt/typ/-40/3.6 | 0.813 | -0.438 / -0.209 / +0.005 | +0.705 / +0.927 / +1.134 | 19.889 |
| tt/typ/125/3.0 | 0.845 | +0.498 / +0.262 / +0.041 | -0.770 / -1.015 / -1.245 | 19.726 |
| tt/typ/125/3.6 | 0.838 | +0.317 / +0.187 / +0.064 | -0.437 / -0.576 / -0.708 | 20.012 |
| ss/typ/-40/3.0 | 0.875 | -0.377 / -0.223 / -0.079 | +0.473 / +0.622 / +0.760 | 19.064 |
| ss/typ/-40/3.6 | 0.869 | -0.549 / -0.277 / -0.023 | +0.844 / +1.110 / +1.358 | 19.347 |
| ss/typ/125/3.0 | 0.911 | +0.429 / +0.244 / +0.070 | -0.604 / -0.798 / -0.979 | 18.939 |
| ss/typ/125/3.6 | 0.903 | +0.253 / +0.177 / +0.105 | -0.260 / -0.345 / -0.425 | 19.143 |
| ff/typ/-40/3.0 | 0.762 | -0.154 / -0.081 / -0.014 | +0.206 / +0.271 / +0.331 | 19.909 |
| ff/typ/-40/3.6 | 0.756 | -0.334 / -0.148 / +0.026 | +0.565 / +0.743 / +0.909 | 20.258 |
| ff/typ/125/3.0 | 0.780 | +0.564 / +0.278 / +0.010 | -0.936 / -1.233 / -1.512 | 19.977 |
| ff/typ/125/3.6 | 0.773 | +0.376 / +0.192 / +0.019 | -0.612 / -0.807 / -0.990 | 20.706 |
| sf/typ/-40/3.0 | 0.840 | +0.287 / -0.104 / -0.469 | -1.252 / -1.650 / -2.022 | 19.347 |
| sf/typ/-40/3.6 | 0.834 | +0.115 / -0.165 / -0.427 | -0.901 / -1.187 / -1.455 | 19.649 |
| sf/typ/125/3.0 | 0.864 | +0.952 / +0.239 / -0.427 | -2.272 / -2.994 / -3.668 | 19.413 |
| sf/typ/125/3.6 | 0.856 | +0.780 / +0.170 / -0.400 | -1.949 / -2.567 / -3.146 | 19.610 |
| fs/typ/-40/3.0 | 0.797 | -0.815 / -0.195 / +0.383 | +1.937 / +2.549 / +3.121 | 19.752 |
| fs/typ/-40/3.6 | 0.791 | -0.991 / -0.251 / +0.440 | +2.318 / +3.051 / +3.735 | 20.089 |
| fs/typ/125/3.0 | 0.825 | +0.038 / +0.288 / +0.521 | +0.765 / +1.005 / +1.229 | 19.508 |
| fs/typ/125/3.6 | 0.818 | -0.150 / +0.211 / +0.547 | +1.113 / +1.463 / +1.790 | 20.380 |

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
| servo_i (z2) | -0.99 uA (fs/typ/-40/3.6, code 0) | 3.65 uA | 4.64 uA | 18.94 uA (ss/typ/125/3.0, source) | 4.08 |
| servo_q (z1) | +3.74 uA (fs/typ/-40/3.6, code 31) | 3.33 uA | 7.07 uA | 18.94 uA (ss/typ/125/3.0, source) | 2.68 |

Both ratios are above 2. The range is 18.94 to 20.71 uA over every condition, set by the tail and the 1:4 mirrors rather than by g's swing. With the first servo the least range was 0.92 uA and the ratios 0.20 and 0.13.

A whole-circuit run of 40 us from the enable edge at tt with the extracted core of this revision and the AGC of this branch (build/tune/osc_tt_extracted, 178 s of CPU) started the loop, and the envelope peaked at 494 mVpp on I, 1.15 times its level at 40 us. The pair means over 33 to 38 us were +1.8 mV on I and +2.2 mV on Q, and over 38 to 43 us +3.0 mV and +4.5 mV, while the servo was still settling with its 13 us time constant. The run was not carried to 100 us, so the osc row's offsets were not read.

## Resizing for range

The transconductor must be steered fully by the follower's output g, and g can rise only about 0.4 V above vcm at slow before the follower runs out of headroom. Its gain is therefore about its range over that swing, and the integrator must give up as much gain to keep the crossover below 1 % of f0 (17.5 kHz at the slow corner's 1.75 MHz). The first servo's tail only carried the range, so a wider tail put 10 uA on each of XM6 and XML6 at z, where the mirrors of this servo carry it through cascodes.

Three candidates were tried before this servo (servo.sp and the range bench at the sweep's code-16 conditions, schematic):

| servo | servo_fc_hz tt / slow / fast | servo_loss_deg tt / slow / fast | least range |
|---|---|---|---|
| first servo, 1.25 uA tail | 14236 / 16204 / 11470 | 0.041 / 0.047 / 0.030 | 0.92 uA |
| 20 uA tail (XMT3 32u/4u), XM5, XM6, XML5, XML6 16u/8u, XM1, XM2 1u/40u, XCI 8 pF | 15281 / 16934 / 12510 | 0.072 / 0.153 / 0.057 | 14.2 uA (ss/typ/125/3.0, source) |
| 20 uA tail, XM5 4u/8u, XM6 16u/8u, XML5, XML6 8u/8u, XCI 8 pF | 18773 / 21037 / 15367 | 0.070 / 0.080 / 0.054 | 7.4 uA (ss/typ/125/3.0, sink) |

The first candidate reached the range, but its long pair tripled the loss at slow (doc/failures.rst), XMT1 was 36 mV out of saturation at slow, and XM6 and XML6 loaded z directly. The second showed that an unequal pair does not widen g's window enough.

This servo was then sized with the mirrored transconductor in steps, each run with servo.sp at tt, slow and fast and with the range bench at -40 and 125 C, 3.0 V, for the five processes, with z at vcm (build/tune, schematic):

| step | servo_fc_hz tt / slow / fast | servo_loss_deg tt / slow / fast | least range |
|---|---|---|---|
| XMT1 0.5u/4u, XM4 4u/10u, XM5, XM6 6u/4u, XCI 8.1 pF | 24180 / 27432 / 19464 | 0.096 / 0.110 / 0.072 | 18.96 uA |
| XMT1 0.3u/4u | 20389 / 23828 / 15794 | 0.079 / 0.093 / 0.059 | 18.96 uA |
| XM5, XM6 3u/4u | 15537 / 18200 / 12005 | 0.058 / 0.067 / 0.043 | 18.91 uA |
| XM4 1u/10u, which lowers the follower's pole | 15065 / 17574 / 11707 | 0.045 / 0.053 / 0.033 | 18.97 uA |
| XM5, XM6 2u/4u | 12770 / 14924 / 9894 | 0.037 / 0.043 / 0.027 | 15.91 uA (source) |
| XM1, XM2 1u/32u in place of 1u/24u | 13420 / 15647 / 10439 | 0.051 / 0.059 / 0.039 | 18.96 uA |
| XCI 9.4 pF, XMT1 0.5u/6.5u (circuits/servo.spice) | 12326 / 14096 / 9819 | 0.035 / 0.040 / 0.025 | 18.94 uA (sweep) |

Each servo draws about 23 uA more than the first one at balance, mostly its 5 uA tail and the 20 uA of the two 1:4 mirror branches. The whole-circuit run at tt above drew 2.69 mW over 33 to 43 us (the power of benches/osc.sp's post-processing, read over that window), against 2.53 mW with the first servo in the CI run.

## Sign-off row

The command bench servorange (benches/servorange.py) holds the ratio at each corner of signoff/quadrature.toml. It runs the nominal need at code 16 with the vctl search, the range at the need's z levels, and 30 mismatch samples of the need with seeds 1 to 30 in the mismatch sections of the corner's own process and passives, each from the nominal run's vctl and nodesets. It prints the ratio of each servo's range to its nominal need plus 3 sigma of its samples, and rows servo_range_i and servo_range_q ask for at least 2. The extracted core is one flat cell, so the bench opens the servos in the schematic core, with signoff's dac, bias and refgen. Its figures differ from the sweep's because each corner is judged on its own need and spread.

| figure (`signoff sim signoff/quadrature.toml servorange --corner CORNER`) | tt | slow | fast |
|---|---|---|---|
| vctl | 0.825 V | 0.857 V | 0.812 V |
| need_i_ua / need_q_ua | -0.054 / +0.204 | -0.177 / +0.592 | +0.315 / -0.804 |
| range_i_ua, range_q_ua | 19.97 | 19.06 | 20.71 |
| sigma_i_ua / sigma_q_ua | 1.138 / 1.015 | 1.156 / 1.059 | 1.105 / 0.936 |
| ratio_i / ratio_q | 5.76 / 6.14 | 5.23 / 5.06 | 5.71 / 5.73 |
| CPU (user) | 138 s | 133 s | 121 s |
