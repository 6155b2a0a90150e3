# Bias, DAC and reference generator

Every figure below is from schematic simulation of the review benches in `benches/review/`. The corners are tt (27 C, 3.3 V), slow (ss, wcs, -40 C, 3.0 V) and fast (ff, bcs, 125 C, 3.6 V). Run a bench with `scripts/spice_run CORNER benches/review/NAME.sp RUNDIR`.

## bias

The 10 uA from `iref` ends in two NMOS diodes (w=2u l=4u each). These conduct whatever the state of `en`. Three NMOS sinks mirror that diode, each through a series enable switch. They feed a 5 uA PMOS reference, a 2.5 uA cascode bias stack and the 5 uA tail of the Rset OTA. The PMOS reference is a low-voltage cascode pair with its diode taken at the cascode drain. Every output copies it at twice the size (w=8u l=2u main device, w=8u l=1u cascode). The cascode gate `pbc` comes from a quarter-size main device and cascode device stacked as diodes. This places each main device at its own Vsg, so it stays in saturation and matches the reference at every corner.

The vref/Rset converter uses an NMOS-input OTA, because its 1.2 V inputs and its 2.3 to 2.5 V output suit a PMOS-mirror load. The OTA drives an NMOS source follower into Rset, which is four rppd segments of w=1u l=70.4u (72.7 kOhm at tt). The follower keeps the loop gain at that of the OTA alone. A 0.5 pF cap_cmim on the OTA output sets its dominant pole. The follower drain current flows through a cascoded PMOS reference (w=13.2u l=2u, the same current density as the 10 uA devices). It is copied 1:1 into `iset1` and `iset2`.

When `en` is low, an own two-inverter buffer does the following:

- It opens the three sink switches.
- It pulls `pb`, `pbc` and `pset` to vdd.
- It pulls the follower gate to vss.

No node floats. The only current left is the 10 uA in the iref diode. Nothing in the block is self-biased. The OTA tail comes from `iref`, and the loop has a single operating point. It therefore starts up from the all-off state every time en rises. The transient in the bench shows this at every corner.

| figure (bias.sp) | tt | slow | fast |
|---|---|---|---|
| each 10 uA output, uA (iref 10.22 uA through the bench's 10 MOhm) | 10.24 | 10.14 | 10.33 |
| iset1 = iset2, uA | 16.54 | 15.14 | 18.07 |
| output current while en is low | 8 pA | 10 fA | 2.0 nA |
| settling to 1 %, 10 uA output, ns after the en edge | 193 | 199 | 197 |
| settling to 1 %, iset, ns after the en edge | 264 | 295 | 234 |
| own current incl. iref, uA | 39.4 | 37.9 | 41.1 |
| 10 uA / iset pin voltage, V | 0.92 / 0.92 | 0.99 / 0.98 | 0.84 / 0.85 |

The iset spread of -8.5 % and +9.3 % comes from the rppd corner. It is meant to cancel against the loop resistors of the elements.

## dac

The DAC has one output for each group of each element: `ib1o` and `ib2o` for the offset groups of 50 units, and `ib1b0` to `ib1b4` and `ib2b0` to `ib2b4` for the bits of 1, 2, 4, 8 and 16 units. Each output feeds the tail of the matching pair group in its element's gain cell, so the tails sit where the cell's common source s is, 0.33 to 0.70 V below vdd.

A unit is a w=6u l=4u main PMOS at 0.25 uA under a w=4u l=2u cascode. The array holds 162 units in 9 rows of 18, with the map in `circuits/dac.spice`. Every group is placed in point-symmetric pairs about the array centre, and the two LSB units take the two centre positions. A bit is switched at the cascode gates of its units: its net follows `pbc` through a transmission gate when the bit is high and is pulled to vdd when it is low. The offset groups' cascodes sit on `pbc` directly.

The cascode gate `pbc` is one dense PMOS diode (w=1u l=2u at 1 uA), whose Vsg is a unit cascode's Vsg plus about 0.2 V. That leaves the main devices 0.2 V of Vsd, so an output stays in saturation up to 0.33 V below vdd. The 10 uA `ibias` input ends in five NMOS diodes (w=1.6u l=8u each) taken at the drain of their cascode. One copy sinks 2 uA from a reference of eight units, whose diode is taken at the cascode drain as well, and half a copy sinks the 1 uA of the `pbc` diode. The NMOS cascode gate `vcnd` comes from a weak diode that a copy of the `ibias` pin feeds through a PMOS mirror. The bias is fed forward from the pin, so it has no all-off state of its own.

A weak pull-up against a 2 uA sink from `ibias` detects a missing bias. While en is low it pulls `pb` and `pbc` to vdd and `vcnd` to vss, so every unit is off.

| figure (dac.sp, every output held 0.45 V below vdd) | tt | slow | fast |
|---|---|---|---|
| dac_lin_err_pct, iu from a least-squares fit through the origin | 0.000003 | 0.0000007 | 0.006 |
| ib at code 0 / 16 / 31, uA | 12.525 / 16.533 / 20.291 | 12.523 / 16.531 / 20.288 | 12.531 / 16.539 / 20.298 |
| idd_ua at code 16 (code 31), incl. the 10 uA of ibias | 49.1 (56.6) | 49.0 (56.5) | 49.2 (56.7) |
| least saturation margin at code 31, V | 0.069 | 0.064 | 0.049 |

Without `ibias` the DAC draws 39.1 uA at code 16 and 46.6 uA at code 31, within the 50 uA budget. The least margin is the reference units' main device at tt and slow, and the unit cascode at fast, where the cells' s sits 0.70 V below vdd and not 0.45 V.

## refgen

An NMOS-input OTA (5 uA tail, w=10u l=1u pair with 39 kOhm rppd source resistors) drives a w=40u l=1u PMOS pass device. The pass device feeds a string of 19 equal rppd units (w=1u l=29u, about 7.5 kOhm each) at 10 uA. `vcmp` is the top of the string. `vcm`, `vcmn` and the tap follow one unit apart, and 16 units run from the tap to vss. This gives ratios of 19/16, 18/16 and 17/16 of vref. The 10 pF at `vcm` (cap_cmim 80u x 80u) would otherwise be the dominant pole. A 3 pF Miller capacitor from the pass gate to `vcm` splits the poles. A 15 kOhm nulling resistor in series with it moves the zero into the left half plane. The PMOS mirror load (w=20u l=2u) runs at the current density of the pass device, which nulls the systematic offset.

While `ibias` is zero, the following devices keep the pass gate at vdd:

- a weak PMOS load (w=0.5u l=40u)
- an NMOS that senses ibias
- an inverter

As a result `vcm` falls to zero instead of floating up. Once ibias is present this costs about 1 uA. The bench breaks the loop at the OTA input. A core copy with its feedback pin on a 1 GH inductor is driven through a 1 F capacitor.

| figure (refgen.sp) | tt | slow | fast |
|---|---|---|---|
| vcm, V | 1.35013 | 1.35018 | 1.35004 |
| vcmp / vcmn, V | 1.4251 / 1.2751 | 1.4252 / 1.2752 | 1.4250 / 1.2750 |
| DC loop gain, dB | 64.4 | 65.8 | 61.7 |
| unity-gain frequency, kHz | 598 | 539 | 641 |
| phase margin, deg | 77.2 | 80.0 | 73.7 |
| vcm while ibias is zero, V | 1e-6 | 6e-10 | 2.3e-4 |
| vcm settling to 1 mV after ibias steps to 10 uA, us | 2.27 | 2.83 | 1.79 |
| supply current incl. ibias, uA | 26.0 | 25.0 | 26.9 |

## Design issues found

- **refgen, low phase margin.** The first cut put the Miller capacitor straight from the pass gate to `vcm` and used a 2.5 uA weak-inversion pair. The phase margin at tt was 17 deg. The pair gm put the unity-gain frequency above the output pole (gm of the pass device over 10 pF). The fix was a wider pass device, a larger Miller capacitor and the nulling resistor, which gave 79 deg.
- **refgen, pass device conducting without bias.** With ibias at zero, the OTA output floated low and the pass device drove `vcm` to 2.46 V. The fix was the ibias-sensing pull-up on the pass gate.
- **refgen, slow start-up.** Start-up took 4.7 us. It was limited by the Miller slew rate (tail current over Cc). The fix was to double the tail current and lower the pair gm with source resistors, so the slew rate rose at the same bandwidth. This gave 1.8 to 2.8 us. The same step raised `vcm` by 3 mV through systematic offset. Matching the density of the mirror load to the pass device brought it back to 0.13 mV.
- **dac, gain error.** The first cut had an absolute gain error of -2 % at tt. A w=4u mirror diode fed a w=0.8u sink, and narrow-width effect caused the error. The fix was to build the diode from five copies of the sink. Channel-length modulation then gave +2 %, because the sink drain sat at 2.4 V against a diode voltage of 1.06 V. An NMOS cascode with its gate on `pbm` tracked vdd and left -1.35 % to +1.25 % across the corners. A gate from two stacked NMOS diodes follows vss. With it, the error is within 0.07 % at every corner.
- **dac, reference cascodes out of saturation.** At slow the reference units' cascodes were 0.14 V out of saturation, and the outputs needed 1 V below vdd, because the cascode gate came from two stacked diodes. The cascode gate is now a single dense diode (see above).
- **bench, vdd inside .control.** The deck parameter `vdd` is not visible inside .control. The DAC bench passes it in with `.csparam vsup={vdd}`.

## Open points

- The bias OTA loop's phase margin is read by benches/stab.sp in the sign-off run (schematic): 82.2 deg at tt, with unity gain at 10.9 MHz.
- The DAC's share of sigma(B) is 0.69 % over 20 mismatch samples with the mismatch of the bias block and the cells switched off (mm_ok=0). Much of it is the common NMOS reference, which moves both elements together. The bias block's iset and ibias outputs give 1.16 % on their own.
