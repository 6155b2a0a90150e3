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
| XMCR, XRCR | 2u/1u with 19 kOhm rppd | Copy of the A2 control device, so the clamp follows its threshold. |
| XMKS | 0.57u/2u from the 4u/2u reference | Ik of about 2.3 uA (narrow-width effect included). Sets the clamp. |
| XMCX | 2u/1u | Passes only the excess of the copied current into rf. |
| XMA1, XMA2, XMB1, XMB2 | 20u/2u each on a 0.6 uA tail | Weak inversion, so that a 6:5 current ratio is a threshold of nUT ln 1.2, about 6 mV. |
| XMAL1 : XMAL2, XMBL1 : XMBL2 | 5u/4u : 6u/4u | Place the attack and boost thresholds at about +6 mV and -6 mV of rf - rp. |
| XMAD : XMAS | 6u/4u : 2u/4u | Attack sink of at most 0.1 uA on vctl. |
| XMBN, XMBP, XMBS | 2u/4u | Boost of about 0.1 uA into cz at zero amplitude. |
| XMPR, XRPR | 12u/1u with 3.2 kOhm rppd | Six copies of the control device in width for the preset. |
| XRP1 | 0.5u x 400u rppd, 213 kOhm | Feeds about 12 uA into XMPR, only while en is low. |

### Clamp, attack and boost

The loop filter is an integrator, so while the amplitude is low it winds vctl up, and the first cut reached 1.0 V at fast and tt where the loop settles near 0.62 and 0.72 V. A copy of the A2 control device (XMCR, XRCR) now carries the current that vctl would set in the A2 stage. Its mirror (XMCD, XMCM) is compared with Ik from XMKS at node cx. While the copied current is below Ik, cx sits near vss and XMCX is reverse biased, so nothing leaks into rf or vctl. Above Ik, the excess flows through XMCX into rf and lifts it to the replica level, and the error OTA stops integrating. The clamp therefore stops the wind-up without a device on vctl, whose leakage through the 0.85 uS OTA would become an amplitude offset.

A second PMOS pair in weak inversion reads the same rf and rp and is split into two halves on one 0.6 uA tail. In the attack half, the rf-side current is mirrored 6:5 against the rp side, and only the excess flows into XMAD. Once rf is about 6 mV above rp (1.1 times the target amplitude), XMAS sinks up to 0.1 uA from vctl. The current is drawn through XRZ, so it lowers vctl at once and discharges the loop capacitor as well. In the boost half the roles are swapped. Once rf is about 6 mV below rp (0.9 times the target), XMBS sources about 0.1 uA into cz, which lifts vctl at 12 mV/us at tt against 3.5 mV/us from the error OTA alone. The clamp also ends the boost, because it lifts rf above the boost threshold. Within 0.9 to 1.1 times the target, all three paths are off (XMCX reverse biased, the gates of XMAS and XMBS at their rails), and the small-signal loop and its phase margin are those of the first cut. No new loop-gain figure was taken, and the settled ring is below 0.01 % at every corner.

While en is low, a PMOS switch feeds XRP1 into six width copies of the control device (XMPR, XRPR), and an NMOS switch connects that node to vctl. vctl starts where the A2 control device carries one sixth of the reset current, which tracks its threshold as the clamp does. The reset also holds ibias, rs and rp at vss and po at vdd, so every mirror is off, and it pulls cx to vss, so the clamp copy does not charge rf while the preset holds vctl.

| level | tt | slow | fast |
| --- | --- | --- | --- |
| preset vctl (V) | 0.796 | 0.855 | 0.713 |
| clamp vctl, rf - rp at -6 mV (V) | 0.772 | 0.89 | 0.633 |
| settled vctl (V) | 0.721 | 0.777 | 0.614 |

### Retuning for a new A2 stage

The clamp must sit above the settled vctl at every corner, by about 20 mV at fast and 50 mV at tt, so that the loop starts with an A2 excess of 0.1 to 0.3.

- Clamp: XMCR and XRCR must be copies of XMC and XRC of a2stage. The clamp is the vctl at which that device carries Ik, and Ik is set by the width of XMKS against XMNREF alone. Raise XMKS to raise the clamp. Check the result with a DC sweep of vctl at zero amplitude and read where rf - rp crosses -6 mV.
- Preset: vctl in reset is where XMC carries 1/6 of the XRP1 current. The ratio is the width of XMPR and XRPR against XMC and XRC. Set it so that the preset lies within about 30 mV of the clamp.

The clamp follows the threshold of the control device but not the temperature coefficient of A2 at a given control current. The loop settles at about 1.1 uA of control current at slow, 1.45 uA at tt and 1.7 uA at fast, so one Ik puts the clamp 17 mV above the settled vctl at fast and about 110 mV above it at slow.

### Results (schematic, benches/review/agc.sp, vctl held at 0.6 V)

vctl is held below the clamp at every corner, so the clamp copy does not lift rf. The bench also prints the boost current into cz and the current that the OTA and the attack draw from vctl at each amplitude.

| figure | tt | slow (ss/wcs/-40/3.0) | fast | ff/bcs/125/3.0 |
| --- | --- | --- | --- | --- |
| agc_amp_mvpp | 417.9 | 416.6 | 419.7 | 419.8 |
| agc_margin_mv | 35.6 | 38.5 | 31.1 | 31.0 |
| current beyond ibias at vctl = 0.6 V (uA) | 13.1 | 12.2 | 15.7 | 15.6 |

In the loop the clamp copy carries the settled control current twice (diode and mirror), which adds about 2.3 uA at tt, 2.2 uA at slow and 0.3 uA at fast to the figures above. The block then draws about 25 uA at tt and 26 uA at fast, including the 10 uA of ibias. The preset draws about 12 uA more, only while en is low.

Over 30 mismatch samples at tt (`signoff sim signoff/quadrature.toml agc --corner tt --samples 30`) the settled amplitude spans 406.5 to 428.5 mVpp with a sigma of 4.78 mVpp, or 1.15 % (3.4 % at 3 sigma), and the zero-amplitude margin spans 33.9 to 37.2 mV. The bench compares rf with rp directly, so the figure holds the rectifier and replica offset alone, against a budget of 2 % at 3 sigma. With the first tails (2u/2u) the sigma was 8.91 mVpp (2.1 %). Making both tails 6u/6u halved it, and the rest comes from the followers.

### Results (schematic, `signoff sim signoff/quadrature.toml osc`, from the enable edge)

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| t90_us | 19.6 | 17.3 | 20.0 |
| peak_ratio | 4.37 | 4.42 | 5.24 |
| ring_pct | 0.008 | 0.004 | 0.004 |
| amp_i_mvpp / amp_q_mvpp | 419.3 / 410.8 | 406.9 / 398.8 | 366.2 / 353.7 |
| freq_mhz | 2.0375 | 2.0837 | 1.950 |
| power_mw | 2.916 | 2.542 | 3.393 |
| settled vctl (V) | 0.721 | 0.777 | 0.614 |

The first cut gave t90 of 14.7, 14.4 and 30.8 us (tt, slow, fast, from 40 us runs with the final envelope taken over their last 8 periods), with vctl wound up to 1.0 V. After the burst of the enable edge (see the design issues below) the attack and the error OTA bring the envelope down, the boost lifts vctl back once the envelope has fallen below 0.9 of the target, and the clamp holds it at an A2 excess of about 0.3 until the envelope returns. The Q amplitude at fast (353.7 mVpp) is low because of the DC offset of the pairs (offset_i_mv = -95.5 at fast), which the rectifier reads as amplitude.

After en falls at 40 us and rises again at 45 us (scripts/en_toggle.py), the oscillator restarts to 407.0 mVpp at slow (407.0 before the drop) and 366.2 mVpp at fast (368.4 before). Counted from the second edge, the envelope settles within 10 % after 15.4 us at slow and 10.8 us at fast, with a peak of 4.0 and 4.3 times the final value.

## Headroom (schematic, benches/review/agc_op.sp, slow)

Every saturated device of a2stage, its buffer and the AGC stays saturated at the end of a 1.125 us transient with 100 mV peak on z and the four phases. XRN and XRP are in triode by design and are not listed. The smallest Vds - Vdsat values are the AGC tails (XMRT 0.31 V, XMPT 0.31 V, at 6u/6u) and the NMOS follower sink XMFNS (0.40 V).

## Design issues found

- The first AGC settled too slowly (430 mVpp and still falling at 100 us, ring 6 %). The 5u/125u pair on a 0.16 uA tail gave only 0.4 uS and never steered more than 0.1 uA, so vctl moved at 4 mV/us into 20 pF. The fix is a 0.6 uA tail, 8 pF and a 250 kOhm zero resistor.
- The 0.32 vdd preset put A2 near 2.9, far above the settled 1.7. It was lowered to 0.27 vdd.
- The 0.27 vdd preset went the wrong way over the corners: 0.81 V at slow (just above the settled 0.78 V) and 0.97 V at fast (settled 0.62 V). With the loop filter free to wind up, vctl reached 1.0 V at tt and fast, the outputs clipped at 1.4 to 1.8 Vpp, and t90 was 30.8 us at fast. The preset is now a width copy of the A2 control device, and the clamp described above stops the wind-up.
- The first clamp copy injected its current into rf while en was low, because Ik comes from ibias and is off in reset. rf started 380 mV above rp, the attack and the OTA pulled cz from 0.79 to 0.52 V right after the edge, and nothing oscillated by 40 us. XMZC now pulls cx to vss in reset.
- An attack alone, sinking 0.3 uA from cz, left the AGC with no strong upward drive. After the start-up burst the amplitude fell to about 1 mVpp, and the OTA, which sees at most 36 mV of error at zero amplitude, raised cz at only 3.5 mV/us, so nothing oscillated by 40 us at tt. The boost half of the pair was added.
- Attack and boost of 0.3 uA each on vctl move it by 75 mV through XRZ at once. Against the 0.5 us lag of the envelope filter this made a relay limit cycle between 90 and 830 mVpp with a period of about 5 us at tt. The boost now feeds cz only and the attack is cut to 0.1 uA.
- A boost of 0.4 uA on cz, with the clamp at 0.81 V (an A2 excess near 0.6 at tt), lifted vctl to the clamp before the amplitude had grown back, so every cycle clipped again. The boost is now about 0.1 uA and the clamp sits near 0.77 V at tt.
- XMKS at 0.88u and 0.76u wide gave about 20 % more current than its W/L against XMNREF (narrow-width effect), so the clamp came out 20 to 30 mV higher than designed. The width was set from a DC sweep of the clamp, not from the ratio.
- The enable edge starts the whole circuit with vcm at 0 V, and while vcm rises over about 1.5 us the outputs swing to 1.4 to 1.8 Vpp whatever vctl is. The peak envelope is therefore 4.4 to 5.2 times the final value at every corner. The AGC cannot shape this burst. It is the start-up of the reference and bias, not an overshoot of the loop.
- A single triode device as the load gave 3 to 6 % HD2 in w. The complementary pair cancels the Vds² term. With PMOS lengths of 1.2 to 1.6 um, the PMOS term dominated and HD2 stayed above 1.5 %.
- The first complementary pair (0.5 um wide) cut the bandwidth to 265 MHz. Narrowing both devices to 0.4 um brought it back above 300 MHz.
- The HD2 null placed at A2 = 2 left 0.3 % HD2 at the operating point and 0.9 % THD on the I outputs. Shortening XRP from 2.1 um to 1.95 um moved the null to A2 = 1.7.
- A2 and HD3 of w are worse at low tail current. The loop settles at A2 near 1.7 rather than 2, where HD3 is about 0.45 % at tt.
- Over 30 mismatch samples the rectifier against its replica gave a sigma of 2.1 % of the settled amplitude, three times the 2 % budget at 3 sigma. The 2u/2u tails XMRT and XMPT set most of it. At 6u/6u the sigma is 1.15 %, still above the budget, and the rest comes from the 100 um2 followers.
- In the PSP model the saturation voltage is the `vdss` operating-point parameter, not `vdsat`. PMOS values are reported in NMOS sign convention, so the headroom testbench uses Vds - Vdss for both device types.
