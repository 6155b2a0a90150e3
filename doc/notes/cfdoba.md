# CG-CFDOBA

The cfdoba contains the controlled-gain current follower `cgcf`, one `buffer` cell on z, and the 10 uA reference diode XMNREF on ibias. The ibias pin itself is the nb node of both sub-blocks. `cfdoba.spice` has no includes of its own, so you must include `cgcf.spice` and `buffer.spice` ahead of it. This is a first cut. Several targets are not met yet (see Open items), and every figure below is from the schematic.

## Buffer

The buffer uses two class-A Miller amplifiers with PMOS input pairs, whose n-wells are tied to the tail. The first amplifier is a unity follower (op = in), so `in` sees only the gate of XMPI1B. The second amplifier inverts op around vcm through two equal rppd resistors of about 40 kOhm each (on = 2 vcm - op), and vcm drives only the gate of XMPI2B. A 2.5 uA branch biases the PMOS current sources. The tails take 10 uA each, and the output stages take 25 uA (op) and 30 uA (on). The on stage gets more current because it drives 12 kOhm (20 kOhm in parallel with R2). The output NMOS devices use l = 0.5 um to raise gm2 against the 2 pF load. Cc is 150 fF, with about 2 kOhm of rppd in series.

| figure (buffer.sp, tt) | value |
|---|---|
| idd_ua | 81.3 |
| gain_op, gain_on | 0.9986, 0.9953 |
| off_op_mv, off_on_mv | -0.97, -0.94 |
| ph_op, ph_on at 2.5 MHz (deg) | -3.8, -11.8 |
| THD op, on at 100 mV, 2 MHz (%) | 0.11, 0.23 |

Closed-loop peaking is 5 dB on op at 30 MHz (fast corner 5.5 dB), so the phase margin is about 45 deg.

## CGCF

The input is a translinear class-AB loop. XMN1 (NMOS follower) and XMP1 (PMOS follower, n-well on its source) take 10 uA each from vcm, drive the PMOS and NMOS push-pull devices at p, and set about 40 to 60 uA of quiescent current in them. The push-pull devices are split. One fifth of each (XMN2B/C, XMP2B/C) carries the copy currents, and the rest goes to the rails. The gain-cell nodes then receive e1 = iset/4 + k(Ip - In) and e2 = iset/4 - k(Ip - In), with k = 0.2. The Ip copy into e1 is taken directly from the drain of XMP2B. The other copies pass through one or two mirror stages.

The gain cell follows the bipolar Gilbert form. The PMOS diodes XMD1/XMD2 have their gate and drain at vss and their sources at e1/e2, and the pair XMP3/XMP4 has its gates on e1/e2 and a tail of ib/2. Every device in the cell has its n-well on its own source, so the slope factor cancels in weak inversion. The pair drains end in NMOS diodes. z sinks 2.8 I3 and sources 2.8 I4, and both sides are cascoded (vcn from an l = 4 um NMOS diode, vcp from an l = 4 um PMOS diode). The ratio of 2.8 sets B near 1 at code 16. A current into p gives a current out of z (b_sign = +1).

| figure (cfdoba_phase.sp) | tt | slow | fast | ff/bcs/125/3.0 | target |
|---|---|---|---|---|---|
| idd_ua | 261 | 246 | 276 | 268 | 250 at tt |
| b_gain | 0.985 | 1.023 | 0.929 | 0.912 | 1.000 |
| rp_ohm | 948 | 950 | 1022 | 1053 | <= 450 |
| pz_phase_deg (lag, 2.5 MHz) | -10.1 | -13.3 | 2.9 | -3.8 | <= 0.6 |
| rz_mohm | 157 | 79 | -695 | -335 | >= 6 |
| cz_ff | 1090 | 1109 | 1004 | 1000 | small |
| vp_off_mv | -0.5 | 13.5 | -30.2 | -42.2 | |
| iz_off_na (z DC error current) | -1590 | -5518 | 2390 | 3175 | |

| figure (blaw.sp, tt) | value |
|---|---|
| blaw_err_pct (worst, codes 0 to 31) | 11.3 |
| error at code 16 (%) | -1.5 |
| span of the error (%) | 21.7 |

In cfdoba_op.sp (taken from the transient), every device is saturated. The smallest Vds - Vdsat is 0.119 V (XMN1S) at slow and 0.115 V (XMP2C) at ff/bcs/125/3.0.

## Open items

- B law. B grows about as the square root of ib, because the pair and the diodes are in moderate to strong inversion (w = 6 um, l = 1 um at about 4 uA). A wider cell (w = 30 um, l = 0.5 um) still gave a worst error of 13.4 %, so the inversion level alone does not explain the error. The cause is not yet found.
- Phase and Cz. The admittance at z has about 1 pF of capacitive part even with the buffer removed, which is far more than the drain capacitance of the output cascodes. Rz is negative at the fast corners. Both point to feedback from z into the cell (through vcn/vcp or the mirror nodes) rather than to plain capacitance. This is the first thing to check, because the 10 deg p-to-z phase error probably comes from the same path.
- z offset current. The z offset current is 1.6 to 5.5 uA, from systematic copy errors between e1 and e2 (the mirrors run at unequal Vds).
- Rp. Rp is about 950 ohm. Meeting 450 ohm needs about 40 uA in each push-pull device in weak inversion, or wider push-pull devices.
- p offset. p moves -42 to +14 mV over the corners. The NMOS push-pull device has its source at 1.35 V and sees about 0.3 V more threshold from body effect than XMN1. The loop is balanced by sizing at tt only, so the offset and Iq drift with the corner.
- Buffer. THD on on is 0.23 % (target 0.2 %), and the supply current is 81 uA (aim 60 to 80 uA).

## Design failures met

- Buffer at first start-up. The output stuck at 3.15 V. The pair inputs were swapped, so the loop had positive feedback. The fix was to put the fed-back input on the diode side of the mirror.
- Buffer phase. The first version had 50 deg of lag on on. Cc (0.6 pF) was too large for the loop gain that was left. Cc was reduced to 150 fF and the output NMOS devices were shortened to l = 0.5 um.
- Buffer THD. The harmonic distortion is mostly HD2 from the class-A stages, and not from rppd voltage coefficient (tested with ideal resistors). Class-AB drive of the output PMOS through an AC-coupling capacitor was tried. Its RC corner (2.6 MHz) was too high, so it was dropped.
- cgcf start-up. Iq was 1.4 mA because XMP1 (w = 1 um, l = 2 um, n-well on vdd) lifted b to 3.16 V. XMP1 is now w = 4 um, l = 1 um with its n-well on b.
- Reference pin. The nb node of the reference diode was not joined to the ibias pin, so the whole cell was unbiased (idd 39 uA). It is now joined.
- Includes. Nested includes in `cfdoba.spice` are not resolved by the run script, so the benches include each file instead.
- z drift in the op bench. A 10 MOhm hold let z run to the rail on the z offset current. The op bench now holds z at vcm through an inductor.
