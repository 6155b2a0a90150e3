# A2 stage and AGC

## A2 stage

The stage is a PMOS-input OTA with a mirror load. Its output current flows through a MOS equivalent resistor (`XRN` and `XRP`, about 55 kOhm) into a local copy of vcm made by one `buffer` cell (in = vcm, op = lv). The output node x sits at vcm and is buffered to w by an NMOS follower and then a PMOS follower. Because the hv NMOS and PMOS thresholds track closely at every corner, the two level shifts cancel. vctl drives its own degenerated NMOS (`XMC`, 19 kOhm rppd). Its current is mirrored eight times into the pair's tail, so vctl never sees the tail gate.

The equivalent resistor is an NMOS in triode with its gate at vdd in parallel with a PMOS in triode with its gate at vss and its well at lv. Each device alone gives a current with a Vds² term of about 7 uA/V², and the two terms have opposite signs. The PMOS length trims the residue, and with it the HD2 of w. The OTA and the two followers have their own HD2, which changes with the tail current, so the null is placed where the loop settles (A2 about 1.7 at tt), not where the two devices cancel alone. HD2 of w matters as much as HD3, because the harmonic current through R3 reaches z2 almost undamped and shows up on the Q outputs.

| device | size | reason |
| --- | --- | --- |
| XM1, XM2 | 6u/0.5u, 2.6 kOhm rppd each in the source | Degeneration keeps HD3 low and still lets the tail current set A2. |
| XMT1..4 / XMPC | 4 x 8u/1u against 4u/1u | Gives the 1:8 tail mirror, with 0.53 V of headroom at slow. |
| XMN1, XMN2 | 2u/0.5u | Short mirror devices keep the capacitance on x low enough for 300 MHz. |
| XRN | 0.4u/4.2u, gate at vdd | About 12 uS at tt. Narrow, so that its gate area adds little to x. |
| XRP | 0.4u/1.95u, gate at vss, well at lv | About 7 uS. The length sets the HD2 null. |
| XMFN | 2u/0.45u, 10 uA | Its drain current also biases the PMOS rail (pb). |
| XMFP | 5u/0.4u, 20 uA, body at w | Its Vsg cancels the Vgs of XMFN, which keeps w within 15 mV of vcm at tt. |

Note that XRN's overdrive follows vdd, so Req falls by about 15 % from 3.0 V to 3.6 V. The AGC absorbs this, and the A2 range still covers 1.3 to 3.0 at every corner below.

a2dummy repeats the input pair, the degeneration and the mirror load. Its tail is a fixed mirror from nb at about 22 uA. The input pair is unchanged, so a2dummy still matches the input load of a2stage.

### Results (schematic, benches/review/a2_hd3.sp)

The A2 values are the 2 MHz gain from z to w with 100 mV peak at z and 30 kOhm on w.

| vctl (V) | A2 tt | A2 slow | A2 fast |
| --- | --- | --- | --- |
| 0.6 | 0.55 | 0.04 | 1.46 |
| 0.7 | 1.36 | 0.66 | 2.00 |
| 0.75 | 1.71 | 1.20 | 2.21 |
| 0.8 | 2.00 | 1.66 | 2.40 |
| 0.85 | 2.24 | 2.03 | 2.56 |
| 0.9 | 2.45 | 2.34 | 2.69 |
| 1.0 | 2.76 | 2.79 | 2.89 |
| 1.1 | 2.98 | 3.08 | 3.01 |
| 1.2 | 3.12 | 3.28 | 3.08 |
| 1.4 | 3.26 | 3.47 | 3.10 |

At fast, A2 falls below 1.3 for vctl under about 0.55 V, which the AGC can reach.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| hd2_pct / hd3_pct at A2 near 1.7 | 0.12 / 0.45 (vctl 0.75) | 0.78 / 0.65 (vctl 0.8) | 0.24 / 0.60 (vctl 0.6) |
| hd2_pct / hd3_pct at A2 near 2 | 0.53 / 0.21 (vctl 0.8) | 0.04 / 0.12 (vctl 0.85) | 0.92 / 0.35 (vctl 0.7) |
| a2_bw_mhz (vctl 0.8) | 352 | 326 | 326 |

## AGC

The rectifier is four matched NMOS followers (40u/2.5u, 100 um2 each) on one 5 uA tail, so its source rs is a soft maximum of the four phases. The replica is the same four followers on an equal tail, with two gates at vcmp and two at vcmn. NMOS followers put both error OTA inputs near 0.6 V, where the PMOS input pair (5u/125u) has room, and vctl can swing from 0.1 V to about 1.2 V. The envelope filter is 160 kOhm rppd with 3 pF cap_cmim (330 kHz). The filtered rectifier drives the output-side gate, so vctl falls when the amplitude is above the target.

The oscillator amplitude follows vctl almost statically. At tt, 13 mV of vctl moves the amplitude by about 300 mVpp, so the error OTA and the loop filter set the settling time.

| device | size | reason |
| --- | --- | --- |
| XMNO | 0.5u/4u from the 4u/2u reference | 0.6 uA tail. With the 250 mV error seen while the outputs clip, the OTA gives about 0.2 uA, so cz falls at 25 mV/us. |
| XME1, XME2 | 5u/125u | The long pair gives 0.85 uS at 0.6 uA and a wide linear range, so the loop settles without slewing hard. |
| XRZ | 0.5u x 480u rppd, 250 kOhm | Zero at 80 kHz, below crossover, for phase margin. |
| XCL | 73u x 73u cap_cmim, 8 pF | Sets the integrator with the OTA gm. |
| XRP1, XRP2 | 0.5u x 400u and 0.5u x 148u rppd | Preset of 0.27 vdd, about 0.88 V at tt. |

While en is low, a PMOS switch powers the rppd divider (about 12 uA, only during reset) and an NMOS switch driven by the local inverter connects it to vctl. The preset gives A2 of about 2.4 at tt, above the 1.7 the loop settles at, so the oscillator starts with excess gain. The enable edge itself throws the oscillator to about 1.9 Vpp within 2 us, so the AGC must always come down from clipping, whatever the preset.

### Results (schematic, benches/review/agc.sp, vctl held at 0.9 V)

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| agc_amp_mvpp | 417 | 417 | 419 |
| agc_margin_mv | 35.8 | 38.5 | 31.4 |
| current beyond ibias (uA) | 11.3 | 11.4 | 11.3 |

The block draws 21.3 uA in all, including the 10 uA of ibias.

### Results (schematic, benches/osc.sp with benches/osc_post.py, tt, in the sign-off run of this revision)

| figure | value |
| --- | --- |
| freq_mhz | 2.037 |
| phase_err_deg | 0.87 |
| amp_i_mvpp / amp_q_mvpp | 419 / 410 |
| THD outip, outin, outqp, outqn (%) | 0.49, 0.44, 0.91, 0.86 |
| t90_us | 0.49 |
| ring_pct | 0.000003 |
| power_mw | 2.90 |
| settled vctl | 0.721 V |

The envelope comes down from about 1.9 Vpp to within 360 to 440 mVpp at 17 us after the edge and is flat from 20 us on. An earlier reading of 1.17 % on outqp came from a fault in the THD code, which took each harmonic over whole periods of the harmonic instead of the fundamental, so the fundamental leaked into it; that fault is fixed and tests/test_osc.py now holds it.

## Headroom (schematic, benches/review/agc_op.sp, slow)

Every saturated device of a2stage, its buffer and the AGC stays saturated at the end of a 1.125 us transient with 100 mV peak on z and the four phases. XRN and XRP are in triode by design and are not listed. The smallest Vds - Vdsat values are the AGC tails (XMRT 0.32 V, XMPT 0.32 V) and the NMOS follower sink XMFNS (0.40 V).

## Design issues found

- The first AGC settled too slowly (430 mVpp and still falling at 100 us, ring 6 %). The 5u/125u pair on a 0.16 uA tail gave only 0.4 uS and never steered more than 0.1 uA, so vctl moved at 4 mV/us into 20 pF. The fix is a 0.6 uA tail, 8 pF and a 250 kOhm zero resistor.
- The 0.32 vdd preset put A2 near 2.9, far above the settled 1.7. It is now 0.27 vdd.
- A single triode device as the load gave 3 to 6 % HD2 in w. The complementary pair cancels the Vds² term. With PMOS lengths of 1.2 to 1.6 um, the PMOS term dominated and HD2 stayed above 1.5 %.
- The first complementary pair (0.5 um wide) cut the bandwidth to 265 MHz. Narrowing both devices to 0.4 um brought it back above 300 MHz.
- The HD2 null placed at A2 = 2 left 0.3 % HD2 at the operating point and 0.9 % THD on the I outputs. Shortening XRP from 2.1 um to 1.95 um moved the null to A2 = 1.7.
- A2 and HD3 of w are worse at low tail current. The loop settles at A2 near 1.7 rather than 2, where HD3 is about 0.45 % at tt.
- In the PSP model the saturation voltage is the `vdss` operating-point parameter, not `vdsat`. PMOS values are reported in NMOS sign convention, so the headroom testbench uses Vds - Vdss for both device types.
