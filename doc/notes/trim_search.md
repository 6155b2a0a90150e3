# Trim search

The trim search finds the code that puts the oscillator nearest 2 MHz and then holds it. It is synthesisable SystemVerilog (rtl/trim_search.sv) on the kit's sg13g2 standard cells at vddd = 1.2 V. Every register runs on the 16 MHz reference clock. The squared oscillator output enters through a two-flop synchroniser and an edge detector, and the search counts clock cycles over a fixed number of oscillator periods.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | reference clock, 16 MHz |
| rst_n | input | reset, active low, asserted asynchronously and released on clk |
| osc | input | squared oscillator at vddd, asynchronous to clk |
| start | input | a search begins on its rising edge (synchronised) |
| load | input | while high and no search runs, code takes code_in (synchronised) |
| code_in[4:0] | input | code to load, held steady from two clk cycles before load rises until load falls |
| code[4:0] | output | trim code, 16 after reset |
| busy | output | a search runs |
| done | output | the last search has finished and code holds its result |
| fault | output | the last search saw no oscillator edge within the time-out |

| parameter | default | meaning |
|---|---|---|
| TARGET | 256 | clk cycles over PERIODS oscillator periods at exactly 2 MHz |
| PERIODS | 32 | oscillator periods in one measurement |
| SETTLE | 4 | oscillator edges after a code change before a measurement starts |
| TIMEOUT | 255 | clk cycles without an oscillator edge that end a search with fault |

## Search sequence

1. On the synchronised rising edge of start, code is set to 16, busy is asserted and done and fault are cleared.
2. For each bit from 4 down to 0, the bit is set on top of the bits already kept. After SETTLE oscillator edges the next edge starts a count of clk cycles, and the edge PERIODS periods later ends it.
3. If the count is at least TARGET, the oscillator runs at or below 2 MHz and the bit is kept, otherwise it is cleared. The count of the last kept trial and that of the last cleared trial are stored.
4. The last kept trial is always the final code c of the binary search, and the last cleared trial is always c + 1, so both counts that the final comparison needs are already measured. If both exist, the code steps to c + 1 when TARGET minus the count of c + 1 is smaller than the count of c minus TARGET. A tie keeps c.
5. If every trial ran fast, code 0 was never measured. It is then measured in a sixth step and compared with code 1 in the same way. This happens only when f(1) is above 2 MHz, that is above 2.59 MHz at code 16, outside the process spread.
6. busy falls and done rises with the result on code.

While no search runs and load is high, code follows code_in and done is cleared, because code no longer holds a search result. A start edge during a search is ignored, and so is load. If no oscillator edge arrives for TIMEOUT clk cycles (16 us) during a search, the search stops with code at 16, fault set and done low. The next start clears fault.

## Timing

The measurement starts on the fifth oscillator edge after a code change. The first of these edges can come at any point after the change, so the oscillator has 4 to 5 periods to settle (at least 1.8 us at 2 MHz, after the synchroniser's latency). With the 32 measured periods a step takes 36 to 37 periods, about 18 us at 2 MHz, and the five steps take about 90 us. The time-out of 255 clk cycles is 15.9 us, 20 periods of the slowest oscillator (1.22 MHz at code 0 and f16 = 1.6 MHz).

The self-checking bench (`make logic`, RTL around a behavioural oscillator model) gives these search times from the start edge to done:

| f at code 16 | search time |
|---|---|
| 1.60 MHz | 101.4 us |
| 2.00 MHz | 88.4 us |
| 2.50 MHz | 86.8 us |
| all 36 cases | 86.6 to 101.4 us |

The case at 2.00 MHz takes less than five 2 MHz steps because four of its five trial codes run faster than 2 MHz.

## Resolution and error budget

One code moves the frequency by f16/66, which is 1.21 % of 2 MHz at f16 = 1.6 MHz and 1.89 % at 2.5 MHz. The best code therefore lies within half a step of 2 MHz, 0.61 to 0.95 %.

A count of 256 resolves 0.39 %, because the start and end edges are each taken on the next clk edge and their synchroniser delays cancel. The final comparison of two counts can go the wrong way only when their distances from TARGET differ by less than 2 counts, so the picked code lies at most one count (0.39 %) further from 2 MHz than half a step. Comparing periods in place of frequencies adds a second-order error below 0.02 %. Averaging over 32 periods reduces the oscillator's period jitter by a factor of 32 in the count.

| contribution | worst |
|---|---|
| half a code step at f16 = 2.5 MHz | 0.95 % |
| count quantisation in the final comparison | 0.39 % |
| period against frequency comparison | 0.02 % |
| total, against the 2 % trim limit | 1.36 % |

At the slow end of the range the code runs out before the quantisation matters: at f16 = 1.6 MHz code 31 gives 1.964 MHz, 1.82 % below 2 MHz, which is the worst error that the bench reports. The oscillator's own drift after the trim is not part of this budget.

## Registers

| register | bits | function |
|---|---|---|
| reset_sync | 2 | releases reset on clk |
| osc_sync | 3 | two-flop synchroniser and edge detector of osc |
| start_sync | 3 | synchroniser and edge detector of start |
| load_sync | 2 | synchroniser of load |
| state | 2 | IDLE, MEASURE, DECIDE, FINAL (synthesis recodes it one-hot) |
| bit_index | 3 | bit under trial, 4 down to 0 |
| code | 5 | trim code |
| busy, done, fault | 3 | status outputs |
| edges | 6 | oscillator edges since the code change |
| count | 10 | clk cycles over the measurement, saturating |
| quiet | 8 | clk cycles since the last oscillator edge |
| count_low | 10 | count of the last kept trial |
| count_high | 10 | count of the last cleared trial |
| have_low, have_high | 2 | count_low and count_high are valid |
| zero_pending | 1 | code 0 is being measured in the sixth step |

## Benches

`make logic` (or `signoff sim signoff/quadrature.toml logic`) compiles two Icarus benches with the RTL and prints `failures` and `unknowns`.

The self-checking bench (benches/logic/trim_search_tb.sv) models the oscillator as f(code) = f16 (50 + code)/66, with the code reaching the model 1 us after it changes. It runs f16 from 1.60 to 2.50 MHz in 50 kHz steps with an ideal oscillator, and 16 random values of f16 with uniform period jitter of ±0.5 % on each half period and a nonlinearity of up to ±0.3 code on each code. For each case it computes the code nearest 2 MHz itself. A found code passes if it is that code, or if its error exceeds the best one's by less than 2.5 counts (0.98 %), the comparison's quantisation plus jitter. Any error beyond 2 % fails, as does a search slower than 120 us at f16 of 2 MHz and above (scaled by 2 MHz/f16 below). It also checks the reset values, the time-out with osc held low and held high, a search after a fault, the load path, load during a search and a start during a search.

The reset test (benches/logic/trim_search_reset_tb.sv) asserts reset before any register has a value, then checks every output bit for x or z at each clk cycle during reset, for 200 cycles after it, and again after a reset in the middle of a search. It prints each unknown bit.

Results of `signoff sim signoff/quadrature.toml logic` on this revision, which runs the same benches as `make logic` (RTL, behavioural oscillator model):

| figure | value |
|---|---|
| cases | 36 |
| failures | 0 |
| worst error of a found code | 1.818 % (f16 = 1.6 MHz, code 31) |
| longest search at f16 of 2 MHz and above | 96.9 us |
| samples of the reset test | 264 |
| unknowns | 0 |

## Flow

`make flow` (or `signoff sim signoff/quadrature.toml flow`) runs flow/run. It takes the RTL through the stock OpenROAD flow for ihp-sg13g2 with flow/config.mk and flow/trim_search.sdc, writes everything under build/flow, runs the flow's KLayout DRC, runs both Icarus benches on the routed netlist (6_final.v with the kit's cell models, zero delay), and then times the routed block. It exits non-zero if the flow, a bench or any report is missing or fails.

The block is placed on a 150 x 150 um die with a 110 x 110 um core. The flow repairs at both Liberty corners of the kit (slow 1.08 V 125 C and fast 1.32 V -40 C) with a hold margin of 0.1 ns. The SDC sets a 62.5 ns clock and gives inputs and outputs a fifth of the period. osc, start, load and rst_n are asynchronous and code_in is quasi-static, so their paths have no hold check. Timing is read from the routed database and the flow's SPEF in one OpenROAD session for each corner, with derates of 0.95 early and 1.05 late.

The violation count adds the detailed router's last iteration, the antenna check of the final wiring, the flow's KLayout DRC and the slew, capacitance and fanout violations of its final report. The KLayout deck's global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2, LBE) judge the density of a whole chip, and a block without fill reports each of them once. They are printed apart and left to the chip's fill.

Results of `signoff sim signoff/quadrature.toml flow` on this revision, which runs flow/run (routed block):

| figure | value |
|---|---|
| setup slack, slow / fast | 48.780 / 49.427 ns |
| hold slack, slow / fast | 0.372 / 0.095 ns |
| detailed routing violations | 0 |
| antenna violations | 0 |
| KLayout DRC, other than density | 0 |
| slew, capacitance and fanout violations | 0 |
| global density markers (left to the chip's fill) | 15 |
| cells (no fill) | 488, of which 72 flip-flops |
| cell area | 7758 um2, 67 % of the core |
| run time of the flow to GDS and DRC | 134 s on two threads |
| Icarus benches on the routed netlist | failures 0, unknowns 0 |

The SPEF comes from the flow's one extraction corner, so the slow and fast corners differ in their cells only.
