# DTC logic size: the products of r

The first `hcg_dtc` formed three wide products in every cycle: r (d + e) as a 16 x 15 product, and kp and ki times that result as two 12 x 14 products. The logic grew from 8,926 cells at the flow's synthesis to 13,029, and its power in lock from 0.85 to 1.69 mW at typical, most of it glitches in those products.

## Design

r moves by 2^-14 of the subtracted reading a cycle, so products of r may trail it. kp r (d + e) is split into (kp r) d + (kp r e), and the same for ki and for r (d + e) itself. Only the products with d, a 5-bit integer, are formed in every cycle: r d with the r of that cycle, and (kp r) d and (ki r) d with kp r and ki r held to 2^-5 of the cancel's unit. kp r, ki r, r e, (kp r) e and (ki r) e come from one shared multiplier that takes two bits of its narrow operand a cycle, 7 cycles a product, in a round of 35 cycles. The lags and the rounding are in the logic reference (DTC code and dither, Subtraction). The PI filter now forms the dither and kp_cancel sum once and reuses it in the level, the upper clamp and the lower clamp (92 cells fewer in Yosys).

## Cell counts

The Yosys counts are `read_slang --keep-hierarchy --top hcg_ctrl` of every file of `rtl/` but the wrapper, then `synth -top hcg_ctrl` and `stat` (Yosys 0.69). The flow's counts are those of ORFS synthesis in `make flow-run`.

| design | commit | hcg_dtc (Yosys) | hcg_pi (Yosys) | hcg_ctrl, sum (Yosys) | flow: cells, area (um2), flops |
|---|---|---|---|---|---|
| before the DTC | 85379a4 | | 3,110 | 9,126 | 8,926 (notes on logic power) |
| three products every cycle | 3d95e34 | 4,343 | 3,691 | 14,038 | 13,029, 1,485, 789 |
| shared multiplier, one bit a cycle | 0163f67 | 2,997 | 3,691 | | not run |
| shared multiplier, two bits a cycle | a7be239 | 3,071 | 3,599 | 12,701 | 12,303, 1,467, 936 |
| one parallel 17 x 14 multiplier, a product a cycle | 133dded | 3,980 | 3,612 | 13,634 | 13,016, 1,520, 876 (synthesis only) |

The committed design is the fourth row. It saves 726 cells at synthesis and 18 um2 against the three products, far from the 8,926 cells of the logic before the DTC. In Yosys the products with d still cost about 1,480 cells (r d 410, (kp r) d and (ki r) d 1,070), and the shared multiplier with its operand and result registers about 790. In the flow's mapping the products are made of full and half adders, which are cheap, while the shared multiplier's 161 flops (its operands, its partial sum and five results) are not: the netlist has 936 flops against 789, and flops are a quarter of the cell area. A parallel shared multiplier holds only 97 flops, but its own 17 x 14 array costs about 1,700 cells in Yosys, and the netlist came out 13 cells smaller than the first design's.

## Flow and power

`make flow-run RUN=/tmp/hcg/rtl2/flow` at commit a7be239 met setup with 68.0 ps at the slow corner, hold with 18.2 ps and routing with no violation, in 49.7 core-minutes against the plan's 40 (49.5 before). `make logic-power` on that netlist gave 1.84 mW at typical with timed activity against 1.69 mW with the three products, because the multiplier's flops are clocked and its sum moves in every cycle (notes on logic power from the routed netlist). Neither the cell count nor the power comes near the logic before the DTC.

## r's own noise

The products that trail r raised the noise of r in the logic bench. The case after the write of r 30 % low runs 32,000 cycles in TRACK at N2 = 16 and measures the rms of r over them. The bench draws its TDC jitter from one seed, and the rms of 32,000 cycles, about 13 time constants of r, moves by a fifth from seed to seed, so each design was run on five seeds (seed 1 is the committed one).

| design | rms of r (%), seeds 1 to 5 | mean of r, seeds 1 to 5 (true 0.0809) |
|---|---|---|
| three products every cycle, measured DTC's parameters | 0.77, 0.81, 0.80, 0.75, 0.70 | 0.0807, 0.0809, 0.0809, 0.0809, 0.0805 |
| shared multiplier, two bits a cycle (committed) | 1.08, 0.99, 0.89, 1.22, 0.67 | 0.0803, 0.0806, 0.0806, 0.0805, 0.0809 |
| shared multiplier, one bit a cycle | 0.72 (seed 1 only) | 0.0805 |
| one parallel multiplier, a product a cycle | 0.72, 0.94, 0.93, 1.17, 0.83 | 0.0809, 0.0806, 0.0806, 0.0804, 0.0805 |
| products formed every cycle from the newest r, with the committed rounding (not committed) | 0.63, 0.59 (seeds 1 and 2) | 0.0811, 0.0807 |

The means over the five seeds are 0.77 % for the three products, 0.97 % for the committed design and 0.92 % for the parallel multiplier. With the products taken from the newest r the noise is lower than with the three products, and with a lag of 0 to 4 cycles it is already higher, although the spread from seed to seed is large. r's update itself does not depend on the lag (the subtracted term takes r d from the r of its cycle), and the cancel terms that trail r differ from kp r (d + e) by at most 1.33 of 2^-8 fine codes in the bench, so the path by which a lag of a few cycles moves r's noise by a third is not understood. The bench's check of at most 1 % rms fails on the committed seed (1.08 %), and it is a listed miss of the logic bench.

## The slow and fast scales

The logic bench's DTC now has the measured LSBs: 0.507 ps at tt and ff and 0.550 ps at ss against a TDC step of 6.27, 8.02 and 5.33 ps, so the true ratio is 0.0809, 0.0686 and 0.0951. The half of 13 codes spans 0.89 of a step at ss and 1.24 at ff. There r settles below the true ratio whatever the form of the products: at ss 0.0663 to 0.0682 (0.6 to 3.4 % low) and at ff 0.0909 to 0.0929 (2.3 to 4.4 % low) over the runs above. The case's check of r within 2 % fails at ff on every seed and at ss on most, and both are listed misses. The dither's span and the loop's jitter stay inside dT: the phase error at ref_d was at most 12.8 ps at ss and 11.7 ps at ff against 20 ps, with no miss in 40,000 cycles, in every run.

## Verification

| run | result | CPU time |
|---|---|---|
| `make dtc-lockstep` at commit e13d9cc | 1,002 passed, 0 failed over 2,000,000 cycles, 1,817,740 compared after settling. Largest differences: r 16 of 2^-16, kp_cancel 479 and ki_cancel 503 of 2^-8 fine codes (at gains near 4095 after r moved), subtracted term 2 of 2^-8 steps, every one within its bound | 13 s |
| the same test with kp r held at twice its value (rounded at bit 10 in place of bit 11) | 2 passed, 1,000 failed, 1,732,549 mismatches | 12 s |
| the same test with the low bit of each digit of the shared multiplier doubled | 2 passed, 1,000 failed, 4,817,725 mismatches | 12 s |
| `signoff sim signoff/henclockgen.toml logic --corner tt` at commit e13d9cc | checks = 621, failures = 2, listed_misses = 2, reset_unknowns = 0, cold_start_us_max = 16.27 | 60 s |
| the same on a copy of commit e13d9cc with `tests/faults/dither-sign.patch` | failures = 27 (the 2 listed misses among them) | 58 s |

The two faulted tests were edited copies under `/tmp/hcg/rtl2/lsfault`, run once by hand. The seed runs were copies of the logic bench with `seed = N` under `/tmp/hcg/rtl2/seeds`, run with Icarus 13.0 at about 60 s of CPU each, and the every-cycle variant a copy of `rtl/` under `/tmp/hcg/rtl2/varx`.

## Problems met

| symptom | cause | fix |
|---|---|---|
| the first shared multiplier cut `hcg_dtc` from 4,343 to 2,997 cells in Yosys but the flow's synthesis only from 13,029 to 12,303 | the flow maps adders to full-adder cells, so the saving in products is small there, and the multiplier added 161 flops | none within the products of r; the products with d every cycle remain |
| r's own noise 0.67 to 1.22 % rms (0.97 % on average) against 0.70 to 0.81 % (0.77 %) | the products trailing r, by a path not understood | a parallel multiplier with a lag of 0 to 4 cycles gave 0.72 to 1.17 % at 13,016 cells and was not kept; listed miss |
| power at typical 1.84 mW against 1.69 mW | the shared multiplier's 161 flops and its 30-bit sum switch in every cycle, and the products with d still glitch | none; a multiplier that runs only when r has moved by more than a set amount, or fewer result registers, were not tried |
| r within 2 % fails at ff (and at ss on most seeds) | the half of 13 codes spans 1.24 TDC steps at ff and 0.89 at ss, so averaging over the place leaves a slope that is not r | listed miss; a half that follows r (round(1 / r) codes) would remove it |
