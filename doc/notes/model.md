# Loop model

The Verilog-A model in `models/quadrature_loop.va` is the oscillator's loop in continuous time, with its parameters taken from block benches of the same corner. It holds three modules. `integrator` is a current-gain integrator with its two output buffers, `a2stage` is the BCVA's A2 stage, and `agc` is the amplitude control. The deck `benches/model_loop.sp` joins two integrators, the A2 stage and the AGC with C1, C2, R1 to R3 and the lead capacitor across R1, as `core` and `quadrature` join them. `make model` compiles the file with OpenVAF into `build/models/quadrature_loop.osdi`, which signoff loads into every run through `osdi` under `[spice]`. The model uses no event or delay function, so OpenVAF solves it as written.

## Equations

| module | what it computes | parameters |
|---|---|---|
| integrator | p is held at vcm through rp. The cell puts b D(s) v(p)/rp into z, where gz and cz load it beside C. w+ and w- follow z around vcm as kp Dp(s) and -kn Dn(s) times v(z). D(s) = (1 - s d/2)/(1 + s d/2) is a delay d with flat gain. | b, delay, rp, gz, cz, kp, delayp, kn, delayn |
| a2stage | A2 = k sqrt(x)/(1 + m sqrt(x)) with x = (vctl - v0 + sqrt((vctl - v0)^2 + s^2))/2. The input side limits as A2 vpair tanh(v(z)/vpair) with vpair = kpair A2, then a lag tau, then w saturates as vpos tanh(u/vpos) above vcm and vneg tanh(u/vneg) below it. w also carries -tauf dv(z)/dt. | k, v0, s, m, tau, tauf, kpair, vpos, vneg |
| agc | The rectifier reads grect vsm ln(mean of exp(v_k/vsm)) over the four outputs, through rrect into the envelope filter rfilter and cfilter. The replica reads margin. The error OTA drives itail tanh(gm (margin - rf)/itail) into vctl, which rzero and cloop load. The attack and boost pair splits iattack by a logistic of (rf - margin)/vn, compares the halves at 6:5 and sinks a third of the excess from cz or sources it into cz. The clamp adds gk (e + sqrt(e^2 + sk^2))/2 with e = vctl - vk to rf. While en is low, vctl is held at vpreset through rpreset. | grect, vsm, margin, rrect, rfilter, cfilter, gm, itail, iattack, vn, gk, vk, sk, rzero, cloop, vpreset, rpreset |

gz is the real part of the admittance at z at the oscillation frequency. The cells' inner phase makes it negative (rz1 of -18 to -47 MOhm and rz2 of about -6 MOhm), so it is a parameter of the loop at that frequency and not a DC output resistance. The 6:5 ratio and the third of the attack mirror are the circuit's sizes, and rpreset is a stand-in of 10 kOhm for the preset switch, which acts only while en is low. The model starts from a 10 mV step on z1 at the enable edge, which stands for the disturbance of the bias start-up.

## Parameters from the block benches

`benches/model_core.sp` runs the extracted core with the schematic DAC, bias and refgen, z1 and z2 held at vcm by sources and R1 and R2 joined as in the loop through sources that read their currents. `benches/model_agc.sp` runs the AGC with the bias and refgen. Both first solve their operating point and then start every analysis from its nodesets.

| parameter | bench and reading |
|---|---|
| C1, C2, lead capacitor, R3, rfilter, cfilter, rzero, cloop | the kit's devices of the core's and the AGC's sizes, each on its own source in model_core.sp |
| R1, R2 | R1's and R2's drop over their current at 10 kHz |
| rp | p over the input current, real part at the oscillation frequency |
| b, delay | z current over the input current, times the measured input admittance over the model's own |
| gz, cz | admittance at z1 less C1; at z2 less C2, the A2 stage's path through R3 and R1's branch as the model has them |
| kp, delayp, kn, delayn | outputs over z, with the next stage's load and R2 on outin |
| k, v0, s, m | A2 from w2 over z2 at 2 MHz at eight values of vctl, fitted where A2 is at least 1 |
| tau, tauf | phase of A2 at 2 MHz, its slope from the points with A2 of 1.5 or more, held exactly at the settled A2 |
| kpair, vpos, vneg | DC transfer from z2 to w2 at vctl of 0.7, 0.9 and 1.2 V |
| grect, vsm | rectifier reading with two outputs at vcm + x and two at vcm - x, x from 0 to 160 mV |
| gm, itail, iattack, vn | current into vctl and into the loop capacitor over the same sweep, vctl held at 0.6 V |
| gk, vk, sk, rrect | rf and rs over vctl at zero amplitude |
| margin, vpreset | rp - rs at zero amplitude; vctl while en is low |

The frequency and vctl at which the parameters are read come from the measured responses themselves: the bench solves for the point where the product of integrator 1, the buffer, R2 and integrator 2 equals integrator 2's admittance at z2, with A2 free. That point is printed as f_linear_mhz and vctl_linear_v.

## Model bench

The sign-off bench `model` (`benches/model.py`) runs both block benches, the Verilog-A loop from its own start for 45 us, and the whole circuit on transistors at code 16 for 45 us (the extracted core, as `bench.frequency` runs it), and reads both frequencies over 33 to 48 us with `oscillator/measure.py`. The row model_agreement holds freq_err_pct to 2 %. Each corner below is one `signoff sim signoff/quadrature.toml model --corner CORNER --out build/signoff/model_CORNER` run of this revision.

| figure | tt | slow | fast |
|---|---|---|---|
| freq_err_pct | 0.544 | 0.765 | 0.456 |
| f_model_mhz | 1.95539 | 1.73717 | 2.18598 |
| f_transistor_mhz | 1.96608 | 1.75057 | 2.19600 |
| f_linear_mhz | 1.95967 | 1.74115 | 2.19107 |
| b1 / b2 | 0.9844 / 0.9846 | 1.0317 / 1.0315 | 0.9363 / 0.9370 |
| b1_delay_ns / b2_delay_ns | 3.41 / 3.22 | 3.06 / 2.87 | 4.06 / 3.83 |
| w1_delay_ns (outin) | 17.4 | 15.6 | 20.9 |
| rp1_ohm / rp2_ohm | 793 / 808 | 799 / 814 | 847 / 864 |
| rz1_mohm / rz2_mohm | -27.2 / -5.94 | -47.4 / -5.99 | -17.6 / -5.38 |
| cz1_ff / cz2_ff | 135.5 / 162.6 | 134.8 / 167.4 | 137.1 / 169.4 |
| c1_ff (four units) | 2224 | 2445 | 2004 |
| r1_ohm | 30000 | 32677 | 27551 |
| a2_k / a2_v0_v | 5.84 / 0.700 | 12.54 / 0.858 | 4.74 / 0.599 |
| a2_law_error (worst, in A2) | 0.009 | 0.053 | 0.009 |
| a2_limit_error_mv | 66 | 25 | 54 |
| a2_vpos_v / a2_vneg_v | 1.29 / 0.58 | 1.27 / 0.49 | 1.33 / 0.71 |
| A2 settled, linear / model | 1.716 / 1.750 | 1.776 / 1.813 | 1.619 / 1.631 |
| vctl settled, linear / model (V) | 0.776 / 0.781 | 0.829 / 0.839 | 0.710 / 0.714 |
| I amplitude, model / transistors (mVpp) | 435.8 / 424.5 | 429.7 / 426.2 | 433.5 / 424.0 |
| phase_model_deg | -0.30 | -1.07 | 0.91 |
| wall time of the run | 3 min 4 s | 3 min 35 s | 2 min 52 s |

The model runs 0.46 to 0.77 % slow against the transistors. Its own transient lies 0.2 % below its linear point, from the A2 stage's compression and the AGC's ripple at full amplitude, and the rest of the gap was not traced. The transistors' 45 us run takes most of the bench's time (about 2.5 min), the block benches 20 to 65 s and the model loop under 1 s. The phase error of the model (-0.30, -1.07 and 0.91 deg) is close to that of the osc runs (-0.34, -1.14 and 0.91 deg), though no row judges it.

## B law and the planted fault

The bench `blaw` (`benches/blaw.py`, `benches/blaw_core.sp`) measures B of both integrators on the extracted core at codes 0, 15, 16 and 31, each code as its own run with the far ends of R1 and R2 stepped from vcm - 10 mV to vcm + 10 mV and z1 and z2 held. Code 15 switches every binary group on and code 0 only the offset group, so any group with a wrong count moves one of them. The project row b_law holds the worst departure of B(code)/B(16) from (50 + code)/66 to the budget of 0.5 %. From `signoff sim signoff/quadrature.toml blaw --corner CORNER`:

| figure | tt | slow | fast |
|---|---|---|---|
| err_pct, good design | 0.267 (code 0) | 0.304 (code 0) | 0.242 (code 0) |
| match_pct (B1 against B2) | 0.000004 | 0.0003 | 0.011 |
| err_pct with the planted fault | 1.064 (code 31) | 1.071 (code 31) | 1.064 (code 31) |
| wall time | 37 s | not timed | 22 s |

The planted fault (`tests/faults/dac_bit3_seven_units.patch`, a `[[fault]]` of the configuration) draws element 2's bit-3 group of the DAC with seven units instead of eight. It does not reach the model bench, which runs at code 16, where bit 3 is off. The fault's figures above come from `signoff sim` runs with the patch applied in the worktree. `signoff run signoff/quadrature.toml --only faults` gave the same b_law figures with the patch (1.0642 to 1.0715 %, all three corners outside), and the CI run of commit 0916015 passed the faults check in full: caught by b_law at 1.0642 to 1.0715 % at the three corners.

## Long records

These make targets run the block benches and the model at each point, write their tables to `build/model/`, and print their figures. They need the extracted core (`make layout`) and the compiled model.

### AGC settling over 1 ms (make model-agc)

From the enable edge, with the block benches of each corner (`make model-agc` of this revision, 178 s):

| corner | f (MHz) | I amplitude over the last 100 us (mVpp) | settled within 10 % (us) | peak envelope over final | ring, last 100 us | change from 0.5 to 1 ms | vctl (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.95542 | 427.2 | 22.0 | 3.14 | under 0.0001 % | under 0.0001 % | 0.7810 |
| slow | 1.73721 | 422.9 | 19.6 | 3.09 | under 0.0001 % | under 0.0001 % | 0.8384 |
| fast | 2.18598 | 433.3 | 18.8 | 3.47 | under 0.0001 % | under 0.0001 % | 0.7139 |

The envelope rises from the 10 mV step to a peak of 1.3 to 1.5 Vpp at 2.3 to 3.2 us, which the A2 stage's limits slow, and comes down as the attack and the error OTA lower vctl. It stays within 1 % of its final value after 28 to 44 us and within 0.1 % after 36 to 66 us, and nothing moves after 100 us. The model's start has no bias burst, so its peak (3.1 to 3.5 times the final value) is below the transistors' 4.2 to 4.4.

### Frequency over the codes (make model-codes)

At tt, B of both integrators comes from a block bench at each of the 32 codes (blaw_core.sp), and the model runs with b scaled by B(code)/B(16) and every other parameter from code 16. Three whole-circuit runs on transistors check the ends.

![Frequency against code](../freq_code.png)

From `make model-codes` of 2f81425 (476 s, of which the three transistor runs take about 290 s):

| code | model (MHz) | model, of code 16 | transistors (MHz) | transistors, of code 16 | (50 + code)/66 |
|---|---|---|---|---|---|
| 0 | 1.49103 | 0.7625 | 1.49788 | 0.7619 | 0.7576 |
| 16 | 1.95539 | 1 | 1.96608 | 1 | 1 |
| 31 | 2.38296 | 1.2187 | 2.39932 | 1.2204 | 1.2273 |

B itself is within 0.27 % of its law over the 32 codes (worst at code 0), and each code step moves the model's frequency by 1.20 to 1.96 %. The frequency still bends away from the law by +0.65 % at code 0 and -0.70 % at code 31, and the transistors by +0.57 and -0.57 %. The delays of the buffers and gain cells grow in phase with the frequency, and the AGC's negative conductance that cancels them lowers the frequency by the square root of the cosine of that phase. The one-step trim assumes the straight law, so at the far codes it misses 2 MHz by up to about 0.6 % from this cause alone, low at high codes and high at low ones. The model is 0.46 to 0.68 % below the transistors at the three codes.

### Frequency over temperature (make model-temp)

At tt and 3.3 V, the model's frequency at code 16 and 27 C picks the code with the one-step trim, and the block benches and the model run at each temperature with that code held. Three whole-circuit runs on transistors check -40, 27 and 125 C.

![Frequency against temperature](../freq_temp.png)

From `make model-temp` of this revision (654 s, of which the three transistor runs take about 290 s). The model reads 1.95539 MHz at code 16 and 27 C, so the trim holds code 18. The transistors read 1.966 MHz there and would pick code 17, because 66 x 2 / 1.955 - 50 = 17.5 lies on the rounding edge.

| temperature (C) | model (MHz) | from 2 MHz | transistors (MHz) |
|---|---|---|---|
| -40 | 2.02214 | +1.11 % | 2.03477 |
| -20 | 2.02100 | +1.05 % | |
| 0 | 2.01888 | +0.94 % | |
| 27 | 2.01456 | +0.73 % | 2.02415 |
| 50 | 2.00960 | +0.48 % | |
| 75 | 2.00283 | +0.14 % | |
| 100 | 1.99361 | -0.32 % | |
| 125 | 1.98224 | -0.89 % | 1.98899 |

The model falls 1.97 % from -40 to 125 C and the transistors 2.25 %, and the model lies 0.34 to 0.62 % below them. The drift row holds the whole circuit at -40 and 125 C and 3.0 and 3.6 V with the code from 27 C, so it covers the supply, which this record does not.

`make model-plot` makes both pictures from the tables (`scripts/plot_model.py`).

## What the model leaves out

- The start-up of the bias, the references and the DAC from the enable edge. The model's cells are simply gated by en.
- A2 below the stage's knee. The law is fitted where A2 is at least 1, and it reads higher than the stage below about 0.7 V of vctl at tt.
- Parameters that move with the code other than B. model-codes takes the delays, rp, gz and cz of code 16 at every code.
- The offset servos, whose crossover lies below 1 % of the oscillation frequency, and every DC offset.
- Noise and mismatch.
