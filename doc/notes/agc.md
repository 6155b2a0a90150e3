# A2 stage and AGC

## A2 stage

The stage is a PMOS-input OTA with a mirror load. Its output current flows through a 54 kOhm rppd load (`XREQ`) into a local copy of vcm made by one `buffer` cell (in = vcm, op = lv). The output node x sits at vcm and is buffered to w by an NMOS follower and then a PMOS follower. Because the hv NMOS and PMOS thresholds track closely at every corner, the two level shifts cancel. vctl drives its own degenerated NMOS (`XMC`, 19 kOhm rppd). Its current is mirrored eight times into the pair's tail, so vctl never sees the tail gate.

| device | size | reason |
| --- | --- | --- |
| XM1, XM2 | 6u/0.5u, 2.6 kOhm rppd each in the source | Degeneration keeps HD3 under 0.5 % and still lets the tail current set A2. |
| XMT1..4 / XMPC | 4 x 8u/1u against 4u/1u | Gives the 1:8 tail mirror, with 0.53 V of headroom at slow. |
| XMN1, XMN2 | 2u/0.5u | Short mirror devices keep the capacitance on x low enough for 300 MHz. |
| XREQ | 0.5u x 105u rppd | Sets A2 = 2 at about 22 uA of tail current at tt. |
| XMFN | 2u/0.45u, 10 uA | Its drain current also biases the PMOS rail (pb). |
| XMFP | 5u/0.4u, 20 uA, body at w | Its Vsg cancels the Vgs of XMFN, which keeps w within 15 mV of vcm at tt. |

The load is an rppd and not a MOS equivalent resistor. A MOS load needs a gate bias near one of the supplies, and that bias could not be found in the time available. The AGC absorbs the resulting spread of A2 over the corners.

a2dummy repeats the input pair, the degeneration and the mirror load. Its tail is a fixed mirror from nb at the A2 = 2 current (about 22 uA, plus 5.5 uA in its reference). In a 2 MHz AC check at tt (schematic) the input capacitance was 5.25 fF for a2stage (vctl = 0.79 V) and 5.30 fF for a2dummy.

### Results (schematic, benches/review/a2_hd3.sp)

The A2 values below are the 2 MHz gain from z to w with 100 mV peak at z and 30 kOhm on w. `idd_ua` includes the 10 uA reference source of the testbench.

| vctl (V) | A2 tt | A2 slow | A2 fast |
| --- | --- | --- | --- |
| 0.6 | 0.57 | 0.04 | 1.30 |
| 0.7 | 1.41 | 0.68 | 1.78 |
| 0.75 | 1.76 | 1.23 | 1.98 |
| 0.8 | 2.06 | 1.70 | 2.15 |
| 0.85 | 2.30 | 2.08 | 2.30 |
| 0.9 | 2.51 | 2.40 | 2.42 |
| 1.0 | 2.83 | 2.86 | 2.61 |
| 1.1 | 3.04 | 3.16 | 2.74 |
| 1.2 | 3.19 | 3.36 | 2.82 |
| 1.4 | 3.33 | 3.56 | 2.87 |

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| hd3_pct at A2 near 2 | 0.30 (vctl 0.8) | 0.15 (vctl 0.85) | 0.35 (vctl 0.75) |
| a2_bw_mhz (vctl 0.8) | 334 | 306 | 360 |
| slope dA2/dvctl near A2 = 2 (per V) | 5.0 to 5.9 | 7.7 | 3.4 |
| supply current at A2 = 2, less the reference (uA) | 133 | 131 | 141 |
| w DC at A2 = 2 (V) | 1.346 | 1.380 | 1.294 |

At fast the highest A2 is 2.87, which misses the 3.0 target. The degeneration caps Gm, and the bcs rppd lowers Req. A shorter degeneration resistor or a longer XREQ would fix this but costs HD3 or bandwidth. At fast, w also sits 56 mV below vcm.

## AGC

The rectifier is four matched NMOS followers (40u/2.5u, 100 um2 each) on one 5 uA tail, so its source rs is a soft maximum of the four phases. The replica is the same four followers on an equal tail, with two gates at vcmp and two at vcmn. NMOS followers put both error OTA inputs near 0.5 V, where the PMOS input pair (5u/125u, 625 um2, 0.16 uA tail) has room, and vctl can swing from 0.1 V to about 1.2 V. The envelope filter is 160 kOhm rppd with 3 pF cap_cmim (330 kHz). The loop filter is a 400 kOhm rppd in series with 20 pF cap_cmim on vctl. The filtered rectifier drives the output-side gate, so vctl falls when the amplitude is above the target.

While en is low, a PMOS switch powers an rppd divider (about 0.32 vdd, 10 uA only during reset) and an NMOS switch driven by the local inverter connects it to vctl. This gives 0.96 V at slow, 1.06 V at tt and 1.15 V at fast, or A2 = 2.7, 2.9 and 2.8 from the table above. None of this needs bias current.

### Results (schematic, benches/review/agc.sp, vctl held at 0.9 V)

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| agc_amp_mvpp | 417 | 417 | 419 |
| agc_margin_mv | 35.8 | 38.5 | 31.4 |
| current beyond ibias (uA) | 10.3 | 10.3 | 10.3 |

The block draws 20.3 uA in all, including the 10 uA of ibias. The loop transient (crossover and phase margin) has not been simulated yet.

## Headroom (schematic, benches/review/agc_op.sp, slow)

Every device of a2stage, its buffer and the AGC is saturated at the end of a 1.125 us transient with 100 mV peak on z and the four phases. The smallest Vds - Vdsat values are the AGC tails (XMRT 0.32 V, XMPT 0.32 V) and the NMOS follower sink XMFNS (0.40 V).

## Design issues found

- A single PMOS follower with the load returned to an FVF-shifted vcm put x near 0.35 V. The mirror load dropped into triode on the negative peaks, and HD3 rose to 1.5 %. The fix is to keep x at vcm and cancel the shift with an NMOS follower followed by a PMOS follower.
- The undegenerated pair needed 0.72 % HD3 at A2 = 2 (tt) with W = 8u. Source degeneration brought it to 0.30 %.
- The follower loss and the 30 kOhm load left the first sizing short of gain. Req was raised from 18 kOhm to 54 kOhm after the x node capacitance was cut (smaller mirror and follower), and the bandwidth stayed above 300 MHz.
- In the PSP model the saturation voltage is the `vdss` operating-point parameter, not `vdsat`. PMOS values are reported in NMOS sign convention, so the headroom testbench uses Vds - Vdss for both device types.
