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

The input is a translinear class-AB loop. XMN1 (a wide NMOS follower) and XMP1 (a narrow PMOS follower with its n-well on its source) each take iset/2 from vcm and drive the push-pull pair at p: XMN2 (NMOS, least length) and XMP2 (PMOS, n-well on p). The follower sizes set p = vcm at tt and a quiescent current of about 29 uA.

The gain cell is a Gilbert cell with PMOS diodes on a common source s, which 7.8 kOhm of rppd drops 0.45 V below vdd to give the tail its headroom. Diode D1 carries the NMOS push-pull current itself. Diode D2 carries a 1:1 copy of the PMOS push-pull current made by a cascoded mirror, so both diodes see the same Vds. The pair XMP3/XMP4 takes its tail from ib (3.8 ib, sized so that B = 1 at ib = iset at tt). XMP4 drives z directly through a PMOS cascode. XMP3's current goes through a wide-swing cascoded NMOS mirror into z, whose output device is 0.8 % wider to null the systematic offset. Each signal half crosses two high-impedance nodes of least-length devices, which is what keeps the p-to-z delay small. A current into p gives a current out of z.

In weak inversion B = tail/(2 Iq), and Iq is set from iset. The cell runs in moderate inversion, so B follows about the square root of ib instead (see Open items).

| figure (schematic) | tt | slow | bench |
|---|---|---|---|
| p-to-z lag at 2.5 MHz (deg) | 0.71 | 0.67 | cgcf_phase.sp |
| B at ib = iset | 1.048 | 1.198 | cgcf_phase.sp |
| Rp (ohm) | 1170 | 1240 | cgcf_phase.sp |
| cgcf supply current (uA) | 162 | 152 | cgcf_phase.sp |
| Cz with the buffer loaded (fF) | 17.4 | | cfdoba_z.sp |
| Rz with the buffer loaded (MOhm) | 15.7 | | cfdoba_z.sp |
| z offset current (nA) | 141 | | cfdoba_z.sp |
| cfdoba supply current (uA) | 264 | | cfdoba_z.sp |

An earlier cfdoba_phase.sp read about 1 pF of Cz and a large phase lead. Its third copy of the cfdoba had the buffer outputs unloaded, and the figures did not agree with cfdoba_z.sp, so it was removed.

## Open items

- B law. B departs 12.4 % from the linear law taken relative to code 16 (blaw.sp, tt). Unit switching of the pair with the code would keep its current density constant.
- Iq and temperature. Iq is set by the balance of NMOS and PMOS Vgs in the translinear loop, not by a ratio to iset, so B and the frequency move by about 20 % from -40 to 125 C (drift rows of the sign-off run).
- Rp is about 1.2 kOhm against the 450 ohm budget.
- p offset. p is set by NMOS against PMOS Vgs, so it moves with the process corner.
- Buffer. The cell draws about 100 uA after the fixes below (aim 60 to 80 uA), and its lag of 7 to 15 deg at 2.5 MHz cancels between I and Q only while every instance is alike.

## Design failures met

- Buffer at first start-up. The output stuck at 3.15 V. The pair inputs were swapped, so the loop had positive feedback. The fix was to put the fed-back input on the diode side of the mirror.
- Buffer phase. The first version had 50 deg of lag on on. Cc (0.6 pF) was too large for the loop gain that was left. Cc was reduced to 150 fF and the output NMOS devices were shortened to l = 0.5 um.
- Buffer THD. The harmonic distortion is mostly HD2 from the class-A stages, and not from rppd voltage coefficient (tested with ideal resistors). Class-AB drive of the output PMOS through an AC-coupling capacitor was tried. Its RC corner (2.6 MHz) was too high, so it was dropped.
- cgcf start-up. Iq was 1.4 mA because XMP1 (w = 1 um, l = 2 um, n-well on vdd) lifted b to 3.16 V. XMP1 is now w = 4 um, l = 1 um with its n-well on b.
- Reference pin. The nb node of the reference diode was not joined to the ibias pin, so the whole cell was unbiased (idd 39 uA). It is now joined.
- Includes. Circuit files include nothing themselves, so each bench includes every file it needs.
- First gain cell. The first cgcf lagged 10 deg at 2.5 MHz, put 1.6 to 5.5 uA of offset current out of z and followed the square root of ib. It was rebuilt as described above (doc/failures.rst).
- Buffer in the loop. With op at a rail the inverting output could not source the pair load and R2, which latched the loop; its source is now 50 uA. The follower had 33 deg of phase margin; its Miller capacitor is now 300 fF with a 4 kOhm nulling resistor.
- z drift in the op bench. A 10 MOhm hold let z run to the rail on the z offset current. The op bench now holds z at vcm through an inductor.
