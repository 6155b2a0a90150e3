# Trim search

The trim search finds the code that puts the oscillator nearest 2 MHz and then holds it. It is synthesisable SystemVerilog (rtl/trim_search.sv) on the kit's sg13g2 standard cells at vddd = 1.2 V. Every register runs on the 16 MHz reference clock. The squared oscillator output enters through a two-flop synchroniser and a two-sample glitch filter, and the search counts clock cycles over a fixed number of oscillator periods. Each count is checked before it is used, and the two codes of the final pair are counted again before one of them is picked, so that one disturbed count cannot set the code.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | reference clock, 16 MHz |
| rst_n | input | reset, active low, asserted asynchronously and released on clk |
| osc | input | squared oscillator at vddd, asynchronous to clk |
| start | input | a search begins on its rising edge (synchronised) |
| load | input | on its rising edge, while no search runs, code takes code_in (synchronised) |
| code_in[4:0] | input | code to load, sampled once on the synchronised edge of load |
| code[4:0] | output | trim code, 16 after reset |
| busy | output | a search runs |
| done | output | the last search has finished and code holds its result |
| fault | output | the last search ended without a trustworthy count (see Checks) |

| parameter | default | meaning |
|---|---|---|
| TARGET | 256 | clk cycles over PERIODS oscillator periods at exactly 2 MHz |
| PERIODS | 32 | oscillator periods in one count |
| SETTLE | 4 | oscillator edges after a code change before a count starts |
| TIMEOUT | 63 | clk cycles without an oscillator edge that abandon a count |
| COUNT_MIN, COUNT_MAX | 150, 450 | counts that a running oscillator can give (3.41 to 1.14 MHz) |
| DRIFT | 2 | counts by which a recount may differ from the first count |
| JUMP | 2 | clk cycles by which one counted period may differ from the one before |

## Using the block

Start the search at least 30 us after en rises. At tt the oscillator settles within 10 % of its amplitude in 28.5 us (osc, extracted core), and f16 = 1.966 MHz lies only 1.7 % below the point where bit 4 is cleared. The logic does not discard edges itself, because it does not see en and a fixed wait of 64 edges would add 32 us to every search. A start-up error that still reaches a count is caught by the recount (see Checks).

All inputs except clk and rst_n are asynchronous. The timing that they need, in clk cycles of 62.5 ns:

| input | requirement |
|---|---|
| start, load | high for at least 2 cycles, and low for at least 2 cycles before the next rise; a pulse shorter than 1 cycle can be missed |
| start, load | a rise while rst_n is low or in the 2 cycles after its release is not seen, and a level held high across reset is not an edge |
| code_in | steady from the rise of load until 4 cycles after it; it is sampled 2 to 4 cycles after the rise |
| osc | each half period at least 2 cycles plus the flip-flops' aperture (about 140 ns), so at most about 3.5 MHz at half duty |
| osc | consecutive periods within 2 cycles of each other while a count runs |

busy rises on the third or fourth clk edge after start rises. A start during a search is ignored. A load edge during a search is ignored, and load held high across the end of a search leaves the result in place. A load clears done, because code no longer holds a search result, and leaves fault as it was.

## Search sequence

1. On the synchronised rising edge of start, code is set to 16, busy is asserted and done and fault are cleared.
2. For each bit from 4 down to 0, the bit is set on top of the bits already kept. After SETTLE oscillator edges the next edge starts a count of clk cycles, and the edge PERIODS periods later ends it.
3. If the count is at least TARGET, the oscillator runs at or below 2 MHz and the bit is kept, otherwise it is cleared. The count of the last kept trial (the final code c) and that of the last cleared trial (c + 1) are stored.
4. If every trial ran fast, code 0 was never measured, and it is counted once as c. This happens only when f(1) is above 2 MHz, that is above 2.59 MHz at code 16, outside the process spread.
5. Code c is counted again, then c + 1 (unless c is 31). Each recount must lie within DRIFT counts of its first count.
6. The code steps back to c when the recount of c lies as near TARGET as that of c + 1 or nearer, otherwise it stays at c + 1. busy falls and done rises with the result on code.

A search takes 7 counts, 6 when c is 31 and 8 when code 0 is counted.

## Checks

Every count is checked, and a failed check abandons the search and starts it again from code 16. A second failed check ends it with code 16, fault set and done low. The next start clears fault.

| check | catches |
|---|---|
| osc changes level only after two equal samples | any glitch or dropout shorter than one clk cycle |
| each counted period within JUMP cycles of the one before | a longer glitch or dropout, and a comparator toggling on noise with the core stopped |
| no oscillator edge for TIMEOUT cycles (3.9 us) | a stopped oscillator |
| count within COUNT_MIN to COUNT_MAX | an oscillator at a frequency that no code and no f16 from 1.6 to 2.7 MHz gives (code 0 at f16 = 1.6 MHz counts 422, code 31 at 2.7 MHz 155) |
| recount within DRIFT counts of the first count | a count disturbed in any other way, and a start-up error |

One disturbed count can only matter if it decides a trial bit wrongly or enters the final comparison. A wrongly decided trial is always c or c + 1 of the final pair, because every later trial then lies on one side of the target. Both are counted again 90 to 110 us after the search starts, so the recount finds any disturbance above 2 counts (0.8 %). A smaller error can only decide between codes within 2 counts of the target, and the pick uses the recounts.

TIMEOUT is 4.8 periods of the slowest code (1.21 MHz, code 0 at f16 = 1.6 MHz). A broken oscillator gives fault within 20 us: two time-outs take 8.2 us, and a comparator on noise fails the period check within the first counted periods.

## Timing

The count starts on the fifth oscillator edge after a code change. The first of these edges can come at any point after the change, so the oscillator has 4 to 5 periods to settle (at least 1.6 us at 2.5 MHz). The bench's oscillator model follows a code change after 100 ns with a time constant of 0.5 us, which costs less than 0.1 count. The DAC and the gain cells must settle at least as fast. With the 32 counted periods a count takes 36 to 37 periods, about 18 us at 2 MHz.

Search times of the self-checking bench, from the start edge to done:

| f at code 16 | search time |
|---|---|
| 1.60 MHz (c = 31, 6 counts) | 120.2 us |
| 2.00 MHz | 125.2 us |
| 2.50 MHz | 124.0 us |
| 2.60 MHz (code 0 counted, 8 counts) | 139.8 us |
| all 67 undisturbed cases | 118.2 to 139.8 us |
| one retry after a recount that moved | 263.0 us (start-up case) |

A retry adds the time up to the failed check, so a search with one retry takes at most about 280 us.

## Resolution and error budget

One code moves the frequency by f16/66, which is 1.21 % of 2 MHz at f16 = 1.6 MHz and 1.89 % at 2.5 MHz. On the linear law the best code lies within half a step of 2 MHz, 0.61 to 0.95 %.

A count of 256 resolves 0.39 %, because the start and end edges are each taken on the next clk edge and their synchroniser delays cancel. The final comparison of two recounts can go the wrong way only when their distances from TARGET differ by less than 2 counts, so the picked code lies at most one count (0.39 %) further from 2 MHz than half a step. Comparing periods in place of frequencies adds a second-order error below 0.02 %. Averaging over 32 periods of a free-running oscillator reduces its period jitter by a factor of sqrt(32), about 5.7. With the bench's jitter of ±0.5 % on each half period that leaves about 0.1 count.

The DAC's departure from the linear law widens the budget. A departure of d codes at two neighbouring codes, in opposite directions, widens the step between them by 2d and moves the halfway point by d. The gain cells' B is 0.25 to 0.28 % off the linear law at tt, slow and fast (benches/review/blaw.sp, schematic), about 0.17 code. The self-checking bench draws up to 0.3 code on each code.

| contribution | f16 = 2.5 MHz | f16 = 2.235 MHz |
|---|---|---|
| half a code step | 0.95 % | 0.85 % |
| DAC nonlinearity, 0.17 code (schematic B law) | 0.33 % | 0.29 % |
| count quantisation in the final comparison | 0.39 % | 0.39 % |
| period against frequency comparison | 0.02 % | 0.02 % |
| total with the schematic B law | 1.68 % | 1.55 % |
| total with 0.3 code of nonlinearity | 1.93 % | 1.77 % |

2.5 MHz is the top of the corners' range of f16, and 2.235 MHz the highest f16 of the untrimmed spread (ff, bcs, extracted core). Mismatch between the DAC's binary groups is in neither total, because it has not been simulated.

At the slow end of the range the code runs out first: at f16 = 1.6 MHz code 31 gives 1.964 MHz, 1.82 % below 2 MHz. With 0.3 code of nonlinearity on code 31 it is 2.12 %, beyond the 2 % trim limit. That is the DAC's range and not the logic, and the bench lists such a case as out of range. At the fast end code 0 reaches 2 MHz within 2 % up to f16 = 2.69 MHz.

The drift row holds the code of the one-step trim, which lands within 0.24 % of 2 MHz at tt, and is judged by its own bench. With that code held at -40 and 125 C and 3.0 and 3.6 V the drift row gives up to 2.17 % from 2 MHz (CI run of commit 162c5f2, extracted core). With the logic's code in place of the one-step trim's, the trim error adds to that drift: 2.2 + 1.41 = 3.6 % at tt (f16 = 1.966 MHz, schematic B law), 2.2 + 1.68 = 3.9 % at f16 = 2.5 MHz, and 2.2 + 1.93 = 4.1 % at 2.5 MHz with 0.3 code of nonlinearity, which is above the 4 % limit of the drift row.

## Registers

| register | bits | function |
|---|---|---|
| reset_sync | 2 | releases reset on clk |
| osc_sync | 3 | two-flop synchroniser of osc and the sample before |
| osc_level | 1 | filtered level of osc |
| start_sync | 3 | synchroniser and edge detector of start, all ones after reset |
| load_sync | 3 | synchroniser and edge detector of load, all ones after reset |
| state | 2 | IDLE, MEASURE, DECIDE (synthesis recodes it one-hot) |
| phase | 2 | SEARCH, ZERO, RECOUNT_LOW, RECOUNT_HIGH |
| bit_index | 3 | bit under trial, 4 down to 0 |
| code | 5 | trim code |
| busy, done, fault | 3 | status outputs |
| edges | 6 | oscillator edges since the code change |
| count | 9 | clk cycles over the count, saturating at 511 |
| quiet | 6 | clk cycles since the last oscillator edge |
| last_quiet | 6 | length of the period before, for the period check |
| count_low | 9 | first count, then recount, of code c |
| count_high | 9 | first count of code c + 1 |
| retried | 1 | the search has been started again once |

Every register is reset. count only counts while a count runs.

## Benches

`make logic` (or `signoff sim signoff/quadrature.toml logic`) compiles two Icarus benches with the RTL and prints `failures` and `unknowns`. benches/logic.py defines PROBE_INTERNALS for the RTL, which lets the benches read the design's registers, and leaves it out for the routed netlist, whose registers have other names. It fails if a bench does not report its probes as the design needs.

The self-checking bench (benches/logic/trim_search_tb.sv) models the oscillator as f(code) = f16 (50 + code + dnl(code))/66. A code change reaches the model after 100 ns, and the frequency then settles with a 0.5 us time constant. Cases, oscillator jitter and comparator noise each draw from their own seeded generator, so a change to the design's timing does not change the cases. For each case it finds the best code itself.

| group | cases |
|---|---|
| spread, ideal oscillator | f16 from 1.60 to 2.50 MHz in 50 kHz steps (19) |
| earlier random points | the 16 values of f16 that the first version of the bench drew, with ±0.5 % jitter on each half period and up to ±0.3 code of nonlinearity |
| crossings | 2 MHz at 0.2, 0.5 and 0.8 of the step above codes 4, 16 and 27 (9) |
| code 0 | f16 = 2.6 and 2.7 MHz, where every trial runs fast |
| settling | a code of 0 or 31 loaded before the search, so the first trial follows a change of 16 codes |
| nonlinearity | f16 = 1.601 MHz with -0.3 code on code 31, and 2.5081 MHz with -0.3 and +0.3 code on codes 2 and 3 |
| new random points | 16 values of f16 from 1.6 to 2.5 MHz with jitter and nonlinearity |
| after a fault | f16 = 1.8 MHz |

Each of these cases must end with done and without fault, within 150 us at f16 of 2 MHz and above (scaled by 2 MHz/f16 below). The found code must be the best code by count, or its neighbour less than 2 counts further from the target (2.25 with jitter). An error beyond 2 % fails, unless the best code is beyond 2 % too, when the case is listed as out of range. With the probes the bench also checks each count against the model (within 1 count, 1.3 with jitter) and replays the search from the design's own counts: the order of the trial codes, the code 0 count, the recounts and the final pick, tie included.

The disturbed cases must end with done and a code that passes the same rule, or with fault where that is the right end:

| disturbance | must end with |
|---|---|
| one 70 ns or 110 ns glitch in the low half of a period, 10 us after start, f16 = 1.95 MHz | done, passing code |
| a 40 ns glitch in every period | done, passing code |
| one 110 ns glitch at every second microsecond from 1 to 141 us, f16 = 1.70, 1.95 and 2.30 MHz (213) | done, passing code |
| a 2 us and a 6 us dropout 10 us after start, f16 = 2.05 MHz | done, passing code |
| an 8 % start-up error settling over 10 us, search started 5 us after the oscillator, f16 = 1.966 MHz | done, passing code |
| oscillator stops 45 us after start | fault |
| osc held low, held high, at 200 kHz, or a comparator toggling at random every 20 to 300 ns (50 searches) | fault within 20 us |
| osc at 3.8 MHz | fault |

It also checks the reset values, loads of 5 and 27 (the second with a 2-cycle pulse), code_in changed 4 cycles after load rises, load held high through a search, load pulsed during a search, a second start during a search, a 2-cycle start pulse, and start and load held high across the release of reset.

The reset test (benches/logic/trim_search_reset_tb.sv) asserts reset before any register has a value, then checks every output bit for x or z at each clk cycle during reset, for 200 cycles after it, and again after a reset in the middle of a search. With the probes it checks every internal register in the same samples. It prints each unknown bit.

Results of `signoff sim signoff/quadrature.toml logic --out build/signoff/logic` on this revision, which runs the same benches as `make logic` (RTL, behavioural oscillator model):

| figure | value |
|---|---|
| undisturbed cases | 67, of which 2 out of the DAC's range (1.601 and 2.7 MHz) |
| disturbed searches | 274, of which 177 retried once |
| failures | 0 |
| worst error of a found code within range | 1.818 % (f16 = 1.6 MHz, code 31) |
| worst excess over the best code by count | 1.08 counts |
| search time | 118.2 to 139.8 us |
| counts checked against the model | 468, worst 1.177 counts off (with jitter) |
| samples of the reset test, outputs / registers | 264 / 3960 |
| unknowns | 0 |

Mutations of the RTL that the bench and reset test catch, with the probes (run in a scratch folder, not kept): the final step never or always taken, the comparison inverted or a tie stepping up, TARGET of 254, 258 or 260, the count starting from 0, SETTLE of 0, PERIODS of 31, state or edges left out of reset, and, of this design's checks, the recount, the period check, the window, the filter, the retry, a TIMEOUT of 255, load taken as a level, the start synchroniser reset low, the code 0 count skipped and the pick made from the first counts. Without the probes, as on the routed netlist, every one of them fails except the tie and the two reset mutations.

## Flow

`make flow` (or `signoff sim signoff/quadrature.toml flow`) runs flow/run. It takes the RTL through the stock OpenROAD flow for ihp-sg13g2 with flow/config.mk and flow/trim_search.sdc, writes everything under build/flow, runs the flow's KLayout DRC, runs both Icarus benches on the routed netlist (6_final.v with the kit's cell models, zero delay), and then times the routed block. It exits non-zero if the flow, a bench or any report is missing or fails.

The block is placed on a 170 x 170 um die with a 130 x 130 um core. The flow repairs at both Liberty corners of the kit (slow 1.08 V 125 C and fast 1.32 V -40 C) with a hold margin of 0.1 ns. The SDC sets a 62.5 ns clock and gives inputs and outputs a fifth of the period. osc, start, load and rst_n are asynchronous and code_in is sampled only after load has been synchronised, so their paths have no hold check. Timing is read from the routed database and the flow's SPEF in one OpenROAD session for each corner, with derates of 0.95 early and 1.05 late.

The violation count adds the detailed router's last iteration, the antenna check of the final wiring, the flow's KLayout DRC and the slew, capacitance and fanout violations of its final report. The KLayout deck's global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2, LBE) judge the density of a whole chip, and a block without fill reports each of them once. They are printed apart and left to the chip's fill.

Results of `signoff sim signoff/quadrature.toml flow --out build/signoff/flow` on this revision, which runs flow/run (routed block):

| figure | value |
|---|---|
| setup slack, slow / fast | 48.724 / 49.401 ns |
| hold slack, slow / fast | 0.378 / 0.099 ns |
| detailed routing violations | 0 |
| antenna violations | 0 |
| KLayout DRC, other than density | 0 |
| slew, capacitance and fanout violations | 0 |
| global density markers (left to the chip's fill) | 15 |
| cells (no fill) | 767, of which 76 flip-flops |
| cell area | 10670 um2, 63 % of the core |
| run time of the flow to GDS and DRC | 227 s on two threads, with the machine shared |
| Icarus benches on the routed netlist | failures 0, unknowns 0 |

The fast hold slack of 0.099 ns lies just under the flow's repair margin of 0.1 ns, and above zero. The SPEF comes from the flow's one extraction corner, so the slow and fast corners differ in their cells only.
