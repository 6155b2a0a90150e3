# AGC

The A2 stage that the AGC drives is described in doc/notes/a2stage.md.

The rectifier is four matched NMOS followers (40u/2.5u, 100 um2 each) on one 5 uA tail, so its source rs is a soft maximum of the four phases. The replica is the same four followers on an equal tail, with two gates at vcmp and two at vcmn. NMOS followers put both error OTA inputs near 0.6 V, where the PMOS input pair (5u/125u) has room, and vctl can swing from 0.1 V to about 1.2 V. The envelope filter is 53 kOhm rppd with 3 pF cap_cmim (1 MHz). The filtered rectifier drives the output-side gate, so vctl falls when the amplitude is above the target.

The oscillator amplitude follows vctl almost statically. At tt, 13 mV of vctl moves the amplitude by about 300 mVpp, so the error OTA and the loop filter set the settling time.

| device | size | reason |
| --- | --- | --- |
| XMNO | 0.5u/4u from the 4u/2u reference | 0.6 uA tail. With the 250 mV error seen while the outputs clip, the OTA gives about 0.2 uA, so cz falls at 25 mV/us. |
| XME1, XME2 | 5u/125u | The long pair gives 0.85 uS at 0.6 uA and a wide linear range, so the loop settles without slewing hard. |
| XRF, XCF | 0.5u x 100u rppd, 53 kOhm, with 3 pF | Envelope filter at 1 MHz, little lag at the loop crossover. |
| XRZ | 0.5u x 480u rppd, 250 kOhm | Sets the crossover with the OTA gm. |
| XCL | 126u x 126u cap_cmim, 24 pF | Zero near 27 kHz, a third of the least crossover (fast). |
| XMCR, XRCR | 2u/1u with 19 kOhm rppd | Copy of the A2 control device, so the clamp follows its threshold. |
| XMKS | 1.6u/2u from the 4u/2u reference | Ik of about 4.6 uA. Sets the clamp. |
| XMCX | 2u/1u | Passes only the excess of the copied current into rf. |
| XMA1, XMA2, XMB1, XMB2 | 20u/2u each on a 0.6 uA tail | Weak inversion, so that a 6:5 current ratio is a threshold of nUT ln 1.2, about 6 mV. |
| XMAL1 : XMAL2, XMBL1 : XMBL2 | 5u/4u : 6u/4u | Place the attack and boost thresholds at about +6 mV and -6 mV of rf - rp. |
| XMAD : XMAS | 6u/4u : 2u/4u | Attack sink of at most 0.1 uA on the loop capacitor. |
| XMBN, XMBP, XMBS | 2u/4u | Boost of about 0.1 uA into cz at zero amplitude. |
| XMPR, XRPR | 8u/1u with 4.8 kOhm rppd | Four copies of the control device in width for the preset. |
| XRP1 | 0.5u x 400u rppd, 213 kOhm | Feeds about 12 uA into XMPR, only while en is low. |

### Clamp, attack and boost

The loop filter is an integrator, so while the amplitude is low it winds vctl up, and the first cut reached 1.0 V at fast and tt where the loop settles near 0.62 and 0.72 V. A copy of the A2 control device (XMCR, XRCR) now carries the current that vctl would set in the A2 stage. Its mirror (XMCD, XMCM) is compared with Ik from XMKS at node cx. While the copied current is below Ik, cx sits near vss and XMCX is reverse biased, so nothing leaks into rf or vctl. Above Ik, the excess flows through XMCX into rf and lifts it to the replica level, and the error OTA stops integrating. The clamp therefore stops the wind-up without a device on vctl, whose leakage through the 0.85 uS OTA would become an amplitude offset.

The attack described in this paragraph was later replaced by the one under Start-up below. A second PMOS pair in weak inversion reads the same rf and rp and is split into two halves on one 0.6 uA tail. In the attack half, the rf-side current is mirrored 6:5 against the rp side, and only the excess flows into XMAD. Once rf is about 6 mV above rp (1.1 times the target amplitude), XMAS sinks up to 0.1 uA from the loop capacitor. In the boost half the roles are swapped. Once rf is about 6 mV below rp (0.9 times the target), XMBS sources about 0.1 uA into cz, which lifts vctl at 12 mV/us at tt against 3.5 mV/us from the error OTA alone. The clamp also ends the boost, because it lifts rf above the boost threshold. Within 0.9 to 1.1 times the target, all three paths are off (XMCX reverse biased, the gates of XMAS and XMBS at their rails), and the small-signal loop and its phase margin are those of the first cut. No new loop-gain figure was taken, and the settled ring is below 0.01 % at every corner.

While en is low, a PMOS switch feeds XRP1 into six width copies of the control device (XMPR, XRPR), and an NMOS switch connects that node to vctl. vctl starts where the A2 control device carries a quarter of the reset current, which tracks its threshold as the clamp does. The reset also holds ibias, rs and rp at vss and po at vdd, so every mirror is off, and it pulls cx to vss, so the clamp copy does not charge rf while the preset holds vctl.

With the first-cut A2 stage, six preset copies and a 0.57u XMKS the levels were:

| level | tt | slow | fast |
| --- | --- | --- | --- |
| preset vctl (V) | 0.796 | 0.855 | 0.713 |
| clamp vctl, rf - rp at -6 mV (V) | 0.772 | 0.89 | 0.633 |
| settled vctl (V) | 0.721 | 0.777 | 0.614 |

### Tuning to the A2 stage of this revision

The A2 stage of this revision settles at a higher control current than the first cut's (about 1.9 uA at slow, 2.6 uA at tt and 4.0 uA at fast), so the first clamp (0.772 V at tt) lay below the settled vctl and the loop never started at tt and fast. With XMKS widened to 1.6u and four preset copies, the levels are those below (benches run at zero amplitude; the settled vctl is read from the integ bench's oscillation point).

| level | tt | slow | fast |
| --- | --- | --- | --- |
| preset vctl (V) | 0.877 | 0.922 | 0.812 |
| clamp vctl, rf - rp at -6 mV (V) | 0.898 | 0.988 | 0.785 |
| settled vctl (V) | 0.791 | 0.840 | 0.757 |

With those levels the loop still ran in a limit cycle at tt and fast, the envelope swinging between 20 and 1600 mVpp with a period of 6 to 9 us. The crossover of the linear loop (about 130 kHz at tt and 75 kHz at fast, where A2 moves least with vctl) sat near the 80 kHz zero and below the 330 kHz envelope filter, for a phase margin near 35 deg at tt and 30 deg at fast. The loop capacitor is now 24 pF (zero near 27 kHz) and the envelope filter 1 MHz, which gives about 65 deg at every corner by the same estimate, and the attack now sinks from the loop capacitor rather than through XRZ, where its 0.1 uA stepped vctl by 25 mV. The 8 MHz ripple that the faster filter passes raised the worst THD from 0.25 to about 0.5 % at tt.

### Retuning for a new A2 stage

The clamp must sit above the settled vctl at every corner, by about 20 mV at fast and 50 mV at tt, so that the loop starts with an A2 excess of 0.1 to 0.3.

- Clamp: XMCR and XRCR must be copies of XMC and XRC of a2stage. The clamp is the vctl at which that device carries Ik, and Ik is set by the width of XMKS against XMNREF alone. Raise XMKS to raise the clamp. Check the result with a DC sweep of vctl at zero amplitude and read where rf - rp crosses -6 mV.
- Preset: vctl in reset is where XMC carries 1/4 of the XRP1 current. The ratio is the width of XMPR and XRPR against XMC and XRC. Set it so that the preset lies within about 30 mV of the clamp.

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

### Results before that tuning (schematic, `signoff sim signoff/quadrature.toml osc`, first-cut A2 stage)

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

## Start-up

The loop starts from the enable edge alone. While en is low the servos hold both integrators and their own outputs at vcm (doc/notes/servo.md), and the AGC holds vctl and cz at its preset. After the edge the bias and vcm come up, the servos release z1 and z2 once vcm has settled, and the envelope grows from the small state that the release leaves. An attack of its own then removes the excess gain as the envelope passes about 1.1 times the target, and the error OTA settles the rest.

### Start wait

While vcm rises the output pairs swing apart by up to 0.4 V, and the rectifier reads that as amplitude. Node wt is precharged to vdd while en is low and discharged after the edge by a 0.6 uA copy of the bias current through 1.35 pF, so it falls at about 0.46 V/us. While it is high, the preset stays switched onto vctl and onto cz (XMSN, XMSC), so no current flows in XRZ at the end of the wait, and the attack's tail switch (XMKW) is open. The preset's feed (XMSP) follows wtb from a skewed inverter that flips only once wt is near 1 V, after both preset switches have opened. The preset is five width copies of the A2 control device, 25 to 30 mV above the settled vctl at tt and fast.

### Attack

The attack detector is its own RC (53 kOhm, 1 pF, 3 MHz) on the rectifier's output rs, so it does not wait for the 1 MHz envelope filter. A PMOS pair on a 2.4 uA tail compares it with the replica rp, and an 11:10 NMOS mirror sets the trip near 1.1 of the target. The excess of the rp side over 1.1 times the ra side flows into the diode XMAD, a low-impedance node, so the sinks follow within tens of nanoseconds. XMAS sinks 0.4 of the excess from vctl, which steps A2 down through XRZ, and XMAC sinks 0.4 of it from cz, so the loop capacitor is drained alongside and the step does not decay with XRZ's 6 us time constant. Both are proportional to the excess and bounded by the tail (about 1 uA each, a vctl step of at most 0.25 V). At the settled amplitude the excess is zero and both sinks are off, so the small-signal loop is that of the error OTA alone. A relay form with fixed sinks ran in a limit cycle (doc/failures.rst).

| device | size | reason |
| --- | --- | --- |
| XMWP | 1u/0.4u | precharges wt while en is low |
| XMWN | 0.5u/4u | 0.6 uA, 1:16 of the 10 uA bias diode, discharges wt |
| XCW | 30u x 30u cap_cmim, 1.35 pF | wt falls at 0.46 V/us, so the wait ends about 3 us after the edge |
| XMWIP : XMWIN | 1u/4u : 4u/0.45u | skewed inverter, flips near 1 V so the preset's feed stops after its switches |
| XMSC | 2u/0.45u | holds cz on the preset with vctl during the wait |
| XMPR, XRPR | 10u/1u with 3.8 kOhm rppd | five width copies of the control device; four started the loop too hard |
| XRA, XCA | 0.5u x 100u rppd, 53 kOhm, with 1 pF | 3 MHz pole. The rectifier's 8 MHz ripple at the settled amplitude is about 1 mVpp at rs, well under the trip |
| XMPK, XMKW | 4u/4u tail, 4u/0.4u switch | 2.4 uA for speed, off during the wait |
| XMK1, XMK2 | 20u/2u | matched pair, moderate inversion at 1.2 uA each |
| XMKL1 : XMKL2 | 5u/4u : 5.5u/4u | 11:10 puts the trip near 1.1 of the target. 6:5 tripped at 1.2 because of the moderate inversion |
| XMAD | 2.5u/4u | diode of the excess |
| XMAS, XMAC | 1u/4u each | 0.4 of the excess on vctl and on cz |
| XMPA | 0.5u/4u | boost tail, 0.3 uA |

### Results (extracted core, osc in the CI run of fac4298)

| figure | tt | slow | fast | aim or row |
| --- | --- | --- | --- | --- |
| peak_ratio | 1.98 | 1.57 | 2.12 | 1.5, missed |
| dip_ratio | 1.00 | 0.29 | 0.98 | 0.8, missed at slow |
| t90_us | 23.0 | 20.1 | 24.2 | 25 |
| ring_pct | 0.007 | 0.008 | 0.028 | 2 |
| amp_i_mvpp / amp_q_mvpp | 429.1 / 392.7 | 430.9 / 397.6 | 423.3 / 381.1 | 360 to 440 |
| thd_pct | 0.64 | 0.78 | 0.73 | 1 |
| power_mw | 2.70 | | | 3 at tt |

Before these changes osc at tt gave a peak of 4.45, a dip of 0.857 and t90 of 28.5 us. The peak now comes from the release of the servos' hold, which puts the need current that the hold carried into the integrators, so the envelope passes twice its final value within two periods, before the attack acts. At slow the attack then removes more than the excess and the envelope dips to 0.30 before the boost and the error OTA bring it back.

### Small-signal margin of the loop

The margin of the settled loop is read from the whole circuit (bench agcstep, extracted core). A current step of 0.5 nA into vctl, 45 us after the edge, must come back out of the error OTA once the loop has settled again, so it acts as a step of the OTA's offset and the envelope moves to a new level. The envelope of each pair, one value a period, is fitted from 1 us after the step with a final level plus one damped cosine and sine, the answer of the loop's dominant pole pair. Its damping gives the phase margin by the relation of a two-pole loop, which holds alike for an integrator with a pole and for two integrators with a zero, so it serves the envelope integrator with the PI filter. The bench refuses to read when the envelope moved more than 1 % in the 10 us before the step, when the step moved it by less than 0.5 %, or when the fit leaves more than 10 % of the step. 3 nA moved the envelope by 20 % at tt, too far for a small-signal reading.

At tt (`signoff sim signoff/quadrature.toml agcstep --corner tt` on 868a45a, extracted core, step at 30 us after the edge) the envelope moved 1.4 % with 1.6 % overshoot and no ringing: the damping is at the fit's cap of 1 with a natural frequency near 100 kHz, so the margin is at least 76 deg. At slow and fast (benches/agcstep.py run through its own header on 1d9f100, extracted core) the envelope still drifted 1.05 and 1.82 % in the 10 us before a step at 48 us, and the bench did not read.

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
