# Logic size: the sequencer's products on one multiplier

The flow of `hcg_ctrl` cost 66 to 80 core-minutes, mostly in detailed routing, against a budget of 40, and about half of the logic's cells were the sequencer's. Most of those were parallel products that are used once a window: the square of the count, the product with the FD gain and the window's offset for the frequency-mode move, the divisor of the band-gain division, and the square, the product with the band gain, the offset in fine codes and the two positions of the band check. Each was a multiplier of its own, evaluated in every cycle.

They now share one 8 x 8 squarer and one 11 x 12 multiplier (logic reference, Shared arithmetic). The frequency-mode move keeps the cycle its window ends, so the loop runs as before to the cycle. The division starts two cycles later. The band check reads an offset that a three-cycle pass refreshes whenever the multiplier is free, from inputs that have not changed for hundreds of cycles when the check is made. No state of the sequencer waits longer than it did.

## Cell counts

Every count below is from Yosys 0.69 with the Makefile's synthesis (`read_slang --top hcg_ctrl` of every file in `rtl/`, then `synth -top hcg_ctrl` and `stat`). The design is flattened by read_slang, so the count by module comes from the same run with `read_slang --keep-hierarchy`. Before is commit a069901 and after is commit 3c45839.

| module | before | after |
|---|---|---|
| hcg_seq | 5,259 | 3,570 |
| hcg_pi | 3,141 | 3,142 |
| hcg_regs | 1,340 | 1,335 |
| hcg_sar | 444 | 387 |
| hcg_dcc | 162 | 162 |
| hcg_fd | 153 | 156 |
| hcg_lock | 50 | 50 |
| hcg_ctrl, its own cells | 14 | 14 |
| sum with the hierarchy kept | 10,563 | 8,816 |
| hcg_ctrl as the Makefile synthesises it | 10,428 | 8,720 |
| flops in it | 514 | 578 |

Only `hcg_seq` was edited. The other modules' counts move by up to 57 cells (hcg_sar) between the two runs, although their sources are the same, because read_slang elaborates each instance in the design around it. The 64 new flops hold the band check's product and offset and the multiplier's upper partial product.

ORFS synthesis on asap7 (the flow's own configuration, SLVT cells) gives the following. The before figure is from `make synth` of ORFS on a copy of commit a069901's `rtl/` and `flow/` under `/tmp/hcg/shrink/oldsynth`, and the after figure from the flow run below.

| | cells | area (um2) | flops |
|---|---|---|---|
| before | 10,036 | 1,133 | 514 |
| after | 8,772 | 1,024 | 578 |

## Attempts

| attempt | change | hcg_seq | hcg_ctrl | lockstep test |
|---|---|---|---|---|
| 0 | a multiplier for each product (commit a069901) | 5,259 | 10,428 | |
| 1 | one squarer and one 12 x 12 multiplier shared, offset in fine codes in 24 bits, division on 34-bit registers | 4,077 | 9,299 | passed |
| 2 | 11 x 12 multiplier with BAND_STEP on its narrow side, one rounding adder for the move with the sign folded into its carry, offset in fine codes held at 16 bits, division with the remainder shifted past a fixed 22-bit divisor, first move in 13 bits (commit 3c45839) | 3,570 | 8,720 | passed |

Squaring on the multiplier as well would save the squarer, about 200 cells, but the move would then come a cycle after its window and every later window of the relock would start a cycle later. It was not tried.

The offset in fine codes is held at plus or minus 32,767 (182 bands). A held offset leaves at least 15,284 fine codes (85 bands) between the lock and the expected position, so the check calls the lock false, as it did with the full offset. The division's narrower registers rest on the ranges of its inputs: the first move is at most 4095 and the change of offset at least GAIN_MIN_SPAN, so the quotient stays below 1,024 and the partial remainder below twice the divisor.

## Verification

The sequencer lockstep test (`make seq-lockstep`, part of `make test`) runs the new `hcg_seq` beside the previous one, which is kept as `tests/cases/logic-size/hcg_seq_reference.sv`, each with its own SAR, PI filter and lock detector. Its stimulus and checks are in the logic reference. On its committed seed it ran 4,000,000 cycles in 13 s of CPU with no mismatch. It saw:

| event | count |
|---|---|
| FREQ windows, of which long | 12,299, 4,527 |
| moves, of which halved, clamped at 4095, with a count beyond 255 | 9,702, 3,240, 1,662, 809 |
| band-gain samples, gains taken, gains refused | 801, 254, 546 |
| band checks, false, good | 1,160, 838, 322 |
| checks with a negative base band, with the offset beyond 16 bits | 170, 129 |
| early stops, relocks given up, relocks skipped | 517, 2,597, 1,202 |
| calibration failures, losses of lock, restarts, resets | 293, 266, 500, 19 |

The search register trailed the reference in 10,181 cycles, never for more than 5 in a row. Four more seeds (1, 0x1234abcd, 0x9e3779b9, 0xdeadbeef) were run by hand for 10,000,000 cycles each, built with `-GSEED` and `-GCYCLES` from the same sources, and passed every check with no mismatch and a lag of at most 5 cycles.

To see that the test finds faults, each of these changes was made by hand to a copy of the sequencer of commit 3c45839, and the test was rerun on its committed seed. The failed checks are named as the test prints them.

| change | result |
|---|---|
| negative search-register offset rounded with < instead of <= 128 | failed: search register and offset |
| negative offset in fine codes one code low at exact multiples of 256 | failed: lockstep (position error at CHECK), search register and offset |
| bit 19 of the lower partial product left out of the sum | failed: lockstep, search register and offset, division |
| division's rounding term halved | failed: lockstep, search register and offset, division |
| band table's gain in the pass in place of the gain in use | failed: lockstep, search register and offset, division |
| pass takes -c alone while a long window runs | failed: search register and offset |
| divisor's upper partial product not loaded | failed: lockstep, search register and offset, division |
| division's compare made strict | failed: division |
| offset in fine codes held from 2^24 instead of 2^23 | failed: search register and offset |
| move rounded with twice its half | failed: lockstep |
| squarer limit at 254 instead of 255, base sign taken at zero | passed, both equivalent (255 and 0 give the same result either way) |

On attempt 1, before the test compared the position error at CHECK and the offset in fine codes, the one-code fault passed, because it moves the expected position by one fine code and changes a verdict only at the boundary.

| run | result | time |
|---|---|---|
| `make test` at commit 3c45839 | 2,228 passed, 0 failed (sequencer lockstep 23, PI lockstep 1,030, logic bench 582, reset test 4) | 86 s wall |
| `make run-bench COMMAND=tb/logic/logic_bench.sh CORNER=tt RUN=/tmp/hcg/shrink/logic` at commit 3c45839 | checks = 582, failures = 0, listed_misses = 0, reset_unknowns = 0, cold_start_us_max = 16.54 | 31 s wall, 29 s CPU |
| the same bench on commit a069901 | the same figures and the same log, line for line | 29 s |
| `make run-bench COMMAND=build/model/bench CORNER=tt RUN=/tmp/hcg/shrink/model-tt` at commit 3c45839 | bw_mhz = 5.27, peaking_db = 1.14, jitter_ps = 1.74, lock_us = 17.66, cold_start_failures = 0, drift_lost_lock = 0, false_lock_distance_bands = 14.1 | 271 s wall, cpu_s = 512 |

`tb/logic/logic_bench.sh` in these rows is the shell runner that `build/tb/logic_bench` replaced after commit ff7277a with the same figures (Loop logic, Sign-off bench).

The model bench gives the figures of the project's summary table at tt (5.27 MHz, 1.14 dB, 1.74 ps and 17.7 us), and every row is met.

The retry was later changed to keep the search (notes on the retry that keeps the search). The reference got the same change to its control, line for line as in `rtl/hcg_seq.sv` (the other code of the final pair from the SAR, the failed codes, the retry straight to START, the warm start cleared by a failed relock), and none to its products, so the test still compares the shared arithmetic only. The harness also compares the failed codes and the SAR's take_other strobe, and the test checks that its stimulus reaches false locks at an intermediate bit, retries onto the other code and onto the final code, and retries with a measured gain kept. At commit f579248, on its committed seed, `make seq-lockstep` ran 4,000,000 cycles in 19 s of CPU with no mismatch and passed its 26 checks. It saw 832 band checks (615 false, 220 of them at an intermediate bit), 1,912 relocks given up, 529 skipped, 1,302 retries (238 onto the other code and 1,064 onto the final code, 282 with a measured gain kept), 379 calibration failures and 3 warm starts. The search register trailed the reference for at most 5 cycles in a row.

## Flow run

`make flow-run RUN=/tmp/hcg/shrink/flow` at commit 3c45839 (NUM_CORES = 2), on a machine loaded to 4 to 12 runnable processes on 8 cores, printed the following.

| figure | value | where |
|---|---|---|
| setup_slack_ps | +71.9 | slow corner, pi.band[4] to the band[4] port, against the port's 500 ps settling budget |
| hold_slack_ps | +18.2 | fast corner |
| violations | 0 | detailed router, after iterations with 1,740, 219, 124, 5 and 0 |
| logic_power_mw, logic_power_slow_mw | 9.59, 7.69 | OpenSTA's default activity, an upper bound |
| flow_seconds | 1,593 (26.6 minutes) | |
| cpu_s | 2,420 (40.3 core-minutes) | |

Detailed routing took 18.2 minutes of wall time and 1,866 s of CPU, and global routing 117 s and 214 s. The earlier runs of 66 to 80 core-minutes were made on a machine loaded to about 24 runnable processes, so part of the difference comes from the load and not from the smaller netlist. No run of the logic before the change was made beside this one.

OpenSTA in OpenROAD on the final database with its SPEF and the flow's written SDC, at the slow corner with the SLVT SS libraries and propagated clocks, gives +229.2 ps on the full-cycle path into the PI filter, which now starts at seq.window_on (with fd.done, +239.1 ps) because the window's end selects the multiplier's operands, and ends at pi.band[2]. The same path started at fd.count with +241.3 ps in the flow run of the notes on the PI filter's half-cycle path. The half-cycle path from pi.pick[6] to pi.band[2] has +477.4 ps (+554.0 ps in that run, on the same PI filter), and the worst path into the sequencer ends at seq.offset_fine[8] with +1,116 ps.

## With the DTC

`hcg_dtc` added 4,103 cells at the flow's synthesis (13,029 against 8,926), most of them in three products formed every cycle. Its products of r now trail r and come from one shared serial multiplier, so that only the products with the 5-bit dither are formed every cycle (notes on the DTC's logic size). The counts below are Yosys's, built as at the top of this note, and the flow's synthesis.

| module | before the DTC (85379a4) | three products (3d95e34) | shared multiplier (a7be239) |
|---|---|---|---|
| hcg_dtc | | 4,343 | 3,071 |
| hcg_pi | 3,110 | 3,691 | 3,599 |
| hcg_seq | 3,741 | 3,704 | 3,712 |
| hcg_regs | 1,335 | 1,355 | 1,374 |
| the other modules | 940 | 945 | 945 |
| sum with the hierarchy kept | 9,126 | 14,038 | 12,701 |
| flow's synthesis: cells, area (um2), flops | 8,926 | 13,029, 1,485, 789 | 12,303, 1,467, 936 |

The aim was the count before the DTC plus the LFSR and the update, about 9,400 cells, and the design is 2,900 cells above it. The products with d cost about 1,480 Yosys cells and the serial multiplier's 161 flops make up most of the flow's remaining difference, because the flow maps the adders of a product into full-adder cells and its flops are a quarter of the area. The run of `make flow-run RUN=/tmp/hcg/rtl2/flow` at commit a7be239 met setup with 68.0 ps, hold with 18.2 ps and routing with no violation, in 49.7 core-minutes (notes on the logic through the stock ORFS flow).
