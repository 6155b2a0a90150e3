# CG-CFDOBA

The cfdoba contains the controlled-gain current follower `cgcf`, one `buffer` cell on z, and the 10 uA reference diode XMNREF on ibias. The ibias pin itself is the nb node of both sub-blocks. `cfdoba.spice` has no includes of its own, so you must include `cgcf.spice` and `buffer.spice` ahead of it. This is a first cut. Several targets are not met yet (see Open items), and every figure below is from the schematic.

## Buffer

The buffer uses two class-A Miller amplifiers with PMOS input pairs, whose n-wells are tied to the tail. The first amplifier is a unity follower (op = in), so `in` sees only the gate of XMPI1B. The second amplifier inverts op around vcm through two equal rppd resistors of about 40 kOhm each (on = 2 vcm - op), and vcm drives only the gate of XMPI2B. A 2.5 uA branch biases the PMOS current sources. The tails take 10 uA each, and the output stages take 25 uA (op) and 50 uA (on). The on stage gets more current because it drives 12 kOhm (20 kOhm in parallel with R2) and must still source that load with op at a rail. The output NMOS devices use l = 0.5 um to raise gm2 against the 2 pF load. Cc is 300 fF with 4 kOhm of rppd in series on op, and 150 fF with 2 kOhm on on.

| figure (buffer.sp, tt) | value |
|---|---|
| idd_ua | 102 |
| gain_op, gain_on | 0.9986, 0.9963 |
| off_op_mv, off_on_mv | -0.97, -0.47 |
| ph_op, ph_on at 2.5 MHz (deg) | -7.0, -14.5 |
| THD op, on at 100 mV, 2 MHz (%) | 0.19, 0.07 |

These are ngspice fourier figures over the first 3 us, so they include the start of the transient. The stab bench of the sign-off run gives 59.9 deg of phase margin for the follower and 59.7 deg for the inverter at tt.

## CGCF

The cgcf takes p, z, vcm, the six group tails `t50 t1 t2 t4 t8 t16` from its element's DAC outputs, iset and nb. Its gain is B = T/(D1 + D2), where T is the sum of the tails that the code switches on and D1 + D2 is the current of the two gain-cell diodes.

### Input

The input is the translinear class-AB loop of the first cut. XMN1 (a wide NMOS follower) and XMP1 (a narrow PMOS follower with its n-well on its source) each take 5 uA from nb and drive the push-pull pair at p: XMN2 (NMOS, least length) and XMP2 (PMOS, n-well on p). XMN2's drain current goes into diode D1 directly, and XMP2's current reaches D2 through a cascoded 1:1 NMOS mirror. The quiescent current Iq of the push-pull pair is about 45 uA at tt (37 uA at slow, 54 uA at fast). It sets Rp and nothing else.

### Diode sum held at iset

The diodes share a source s, which a PMOS source (XMPS) feeds with 1.16 iset from the cell's own iset mirror. Two further copies of iset/8 leave s through the shift diodes XMSS and XMSV, so that D1 + D2 is about 0.95 iset at every corner and temperature (the ratio sets B = 1 at code 16 with ib = iset). The push-pull currents are larger than the diodes can take, so the J sources XMJ1 and XMJ2 supply the rest into d1 and d2. Their common gate g hangs one Vsg below s on XMSS, which closes a common-mode loop: if the push-pull current rises, s falls, g falls and J supplies more. The quiescent parts of the two push-pull currents cancel in D1 - D2, which carries only the signal. A 0.6 pF cmim on s is the loop's dominant pole. s sits 0.37 V (slow) to 0.70 V (fast) below vdd, which is the headroom of the DAC outputs and of XMPS.

The iset mirror is wide-swing cascoded with the diode taken at the cascode drain, and the s-source's diode XMPSD has its drain held at s by XMPSR, a copy of XMSS at the same density. XMPS and XMPSD therefore see the same Vsd, and D1 + D2 does not move with the supply.

### Output pair in groups

The pair is split into six groups of 0.15 um fingers at L = 0.4 um: 50 fingers for the offset group and 1, 2, 4, 8 and 16 for the bits. Each group has its own n-well and tail on its own DAC output, and each diode is 66 fingers of the same device. A group that is on runs at the diodes' current density, and a group that is off carries no current, so the pair's density does not change with the code. The group and diode fingers are equal, because narrow single devices for the low bits put B 0.5 % off the linear law at slow.

The fourth half drives z through a PMOS cascode. The third half goes through a wide-swing cascoded NMOS mirror into z. That mirror and the push-pull copy mirror run in strong inversion (w=1u l=1.5u and w=5u l=1u), because their ratio errors go straight into B: at least-length sizes they gave 3.3 % and 1.5 % of sigma(B). For a given share of sigma(B) a stronger inversion also needs less gate area, so these sizes are faster than larger moderate-inversion mirrors.

### Disabled state

A weak pull-up against a 2.5 uA sink from nb detects a missing nb. While en is low the detector pulls pb, ps, s, g, vcp and a to vdd and vcn, b, dp and n3 to vss, so every source and cascode of the cell is off and its bias nodes sit at a rail (benches/review/cgcf_off.sp). The detector draws under 1 uA while nb is present.

### Figures

| figure (schematic) | tt | slow | fast | bench |
|---|---|---|---|---|
| B at code 16, ib = iset | 0.997 | 0.992 | 0.999 | blaw.sp |
| B law, worst of codes 0 to 31 against (50 + code)/66 B(16) (%) | 0.26 | 0.28 | 0.25 | blaw.sp |
| B drift from -40 to 125 C at code 16, ib/iset held (%) | 0.50 | 0.44 (ss) | 0.51 (ff) | btemp.sp |
| sigma(B), 30 samples, both elements, with bias and DAC (%) | 1.49 | | | scripts/bsigma.py |
| p-to-z lag at 2.5 MHz (deg) | 1.09 | 0.96 | 1.34 | cgcf_phase.sp |
| Rp (ohm) | 822 | 829 | 879 | cgcf_phase.sp |
| p offset from vcm (mV) | +10.2 | +21.8 | -17.3 | cfdoba_z.sp |
| systematic z offset current, p at its own level (nA) | 107 | 46 | 238 | cfdoba_z.sp |
| Rz with the buffer loaded (MOhm) | 145 | 103 | 402 | cfdoba_z.sp |
| Cz with the buffer loaded (fF) | 8.1 | 8.0 | 8.4 | cfdoba_z.sp |
| cgcf supply current, tails excluded (uA) | 132 | 116 | 150 | cgcf_phase.sp |
| cfdoba supply current, tails excluded (uA) | 233 | 223 | 249 | cfdoba_z.sp |

The lag at the crossing ff/bcs/125/3.0 is 1.35 deg and Rp there is 910 ohm.

The blaw bench drives the cell through the real DAC, with the other element's outputs on matching loads, and reads B at 10 kHz for every code. The btemp bench holds ib/iset and steps the temperature inside one run. bsigma.py runs the bias block, the DAC and both cells with the kit's mismatch sections, one seed a sample. With the mismatch of the other blocks switched off (mm_ok=0), 20 samples give 1.00 % for the two cells, 0.69 % for the DAC and 1.16 % for the bias block's iset and ibias outputs.

## Open items

- p-to-z lag. The cell lags 0.96 to 1.35 deg at 2.5 MHz against the 0.6 deg budget (the first cut lagged 0.71 deg at tt, with 28 uA in each diode). The diodes now carry about 8 uA each, the pair fingers add junction perimeter, and the strong-inversion mirrors add to the output path. A cmim lead capacitor across R1 in core can cancel what is left, as the architecture allows.
- Rp is 822 to 910 ohm against the 450 ohm budget. The push-pull devices would need about 60 uA more between them, which the cfdoba budget does not hold.
- p offset. p is set by NMOS against PMOS Vgs and moves from +21 mV (slow) to -33 mV (ff/bcs/125/3.0). In the loop it appears as output DC offset, for the offset servo to remove.
- z offset. The systematic z offset current is 238 nA at fast (107 nA at tt), from the finite output resistance of the push-pull copy cascode.
- Buffer. The cell draws about 100 uA after the fixes below (aim 60 to 80 uA), and its lag of 7 to 15 deg at 2.5 MHz cancels between I and Q only while every instance is alike.

## Design failures met

- Buffer at first start-up. The output stuck at 3.15 V. The pair inputs were swapped, so the loop had positive feedback. The fix was to put the fed-back input on the diode side of the mirror.
- Buffer phase. The first version had 50 deg of lag on on. Cc (0.6 pF) was too large for the loop gain that was left. Cc was reduced to 150 fF and the output NMOS devices were shortened to l = 0.5 um.
- Buffer THD. The harmonic distortion is mostly HD2 from the class-A stages, and not from rppd voltage coefficient (tested with ideal resistors). Class-AB drive of the output PMOS through an AC-coupling capacitor was tried. Its RC corner (2.6 MHz) was too high, so it was dropped.
- cgcf start-up. Iq was 1.4 mA because XMP1 (w = 1 um, l = 2 um, n-well on vdd) lifted b to 3.16 V. XMP1 is now w = 4 um, l = 1 um with its n-well on b.
- Reference pin. The nb node of the reference diode was not joined to the ibias pin, so the whole cell was unbiased (idd 39 uA). It is now joined.
- Includes. Circuit files include nothing themselves, so each bench includes every file it needs.
- First gain cell. The first cgcf lagged 10 deg at 2.5 MHz, put 1.6 to 5.5 uA of offset current out of z and followed the square root of ib. It was rebuilt with two signal nodes on each half (doc/failures.rst).
- Second gain cell. B followed about the square root of ib (12.4 % off the linear law) and fell 20 % from -40 to 125 C, because the diodes carried the class-AB quiescent current and one pair took every code's tail. The diode sum is now held at a fixed fraction of iset and the pair is split into the DAC's groups.
- s-source headroom. With XMPS at w=60u l=2u and the J sources at w=8u, s sat 0.80 V below vdd at fast and XMPSR left saturation at the hot crossings. Wider J sources and a longer, denser XMPS bring every device of the cell into saturation at slow and at the four crossings (cfdoba_op.sp at code 31).
- Buffer in the loop. With op at a rail the inverting output could not source the pair load and R2, which latched the loop; its source is now 50 uA. The follower had 33 deg of phase margin; its Miller capacitor is now 300 fF with a 4 kOhm nulling resistor.
- z drift in the op bench. A 10 MOhm hold let z run to the rail on the z offset current. The op bench now holds z at vcm through an inductor.
