# Phase-mode pull-in and the gear shift

## Failure

Once the gains were lowered to KP_AT_16 179 and KI_AT_16 4 for a 5 MHz bandwidth, the R1 case of the logic bench (N2 = 14, divider released at half a period, DCO 0.5 % fast) locked 822 cycles after the release, against the 512 cycles that the case checks. The case stayed in the bench as a listed miss, so logic_bench read one failure and the planted SAR sign fault could not be judged by sign-off.

Cause. From half a period the TDC reading is clipped at +8 or -8 for most of the pull-in, so the filter moves the DCO by at most 8 kp of proportional step and 8 ki a cycle of integral ramp. At N2 = 14 that is 6.4 fine codes and 0.16 fine codes a cycle, against the 27 fine codes that 0.5 % stands for at 7 GHz. The phase therefore crawls towards the line, and in some release phases the relock reached the 1,024-cycle timeout and was abandoned.

Fix. While the reading stays clipped in PHASE, the filter multiplies Kp and Ki by 8 (the gear shift in the logic reference). The gear acts from the 4th clipped reading in a row and drops on the first reading inside the line. It is gated off with the lock flag high and in CHECK and TRACK, so the locked loop keeps its gains.

## Choice of factor

A copy of the logic bench with only the R1 relock, swept over N2 = 10, 12, 14 and 16, release phases 0.1, 0.3, 0.5, 0.7 and 0.9 of a period, and the DCO 0.5 % fast, on frequency or 0.5 % slow (60 relocks at the bench's tt scale), gave these cycles from the release to the lock flag. The gear factors are 2^shift for Kp and Ki, and the run in a row before the gear acts is 4 unless stated.

| attempt | median | worst | over 512 |
|---|---|---|---|
| no gear (the logic before the change) | 626 | 3,137 | 36, of which 2 timed out and relocked later |
| Kp and Ki times 4 | 183 | 330 | 0 |
| Kp and Ki times 8 | 174 | 234 | 0 |
| Kp and Ki times 16 | 140 | 2,359 | 2 |
| Kp times 8, Ki times 2 | 210 | 395 | 0 |
| Kp times 8, Ki times 4 | 195 | 289 | 0 |
| Kp times 16, Ki times 4 | 233 | 447 | 0 |
| times 8, gear after 2 clipped readings | 169 | 226 | 0 |
| times 8, gear after 8 clipped readings | 176 | 246 | 0 |

At 16 the integrator overshoots as the phase enters the line and the phase hunts. With the DCO and ILFD scaled by 0.745 and 1.19 (as the bench's ss and ff cases) and N2 = 10, 13 and 16, times 8 gave at most 211 and 246 cycles, and times 4 at most 233 and 350. Times 8 after 4 clipped readings was kept.

## Runs

| run | result | time |
|---|---|---|
| `tb/logic/logic_bench.sh` on the logic before the change | checks = 569, failures = 1 (the listed R1 miss, 822 cycles) | 49.5 s wall, 48.5 s CPU |
| `make run-bench COMMAND=tb/logic/logic_bench.sh CORNER=tt` with the gear shift | checks = 582, failures = 0, listed_misses = 0, reset_unknowns = 0, cold_start_us_max = 16.54 | 46.6 s wall, 43.3 s CPU |
| R1 case, DCO 0.5 % fast, in that run | lock 186 cycles after the release, 75 of them in gear | |
| R1 case, DCO 0.5 % slow, in that run | lock 211 cycles after the release, 89 of them in gear | |
| the same bench on a copy with `tests/faults/sar-sign.patch` | checks = 203, failures = 121, reset_unknowns = 0 | 82.1 s wall, 73.4 s CPU |
| `make test` | 1,128 passed, 0 failed (PI testbench 30, logic bench 582) | 93 s wall |
| `make rtl-lint` | no Verilator warning, Yosys synthesis of `hcg_ctrl` 9,119 generic cells and 521 flops (9,038 before) | |

`tb/logic/logic_bench.sh` in these rows is the shell runner that `build/tb/logic_bench` replaced after commit ff7277a with the same figures (Loop logic, Sign-off bench).

## Loop model

`build/model/model` was rerun on the block records of the model bench at each corner (`/tmp/hcg/model/tt`, `ss` and `ff`, copied to the run folder), once built from the logic before the change and once from the logic with the gear shift. Both use the logic's own reset values.

| corner | bandwidth (MHz) before, after | peaking (dB) before, after | jitter (ps) before, after | lock_us before, after | cold starts without a held lock |
|---|---|---|---|---|---|
| tt | 5.31, 5.39 | 0.92, 0.91 | 1.741, 1.757 | 20.75, 17.68 | 0 of 1,120, both |
| ss | 4.20, 4.20 | 1.05, 1.06 | 2.209, 2.210 | 22.38, 19.93 | 0 of 1,120, both |
| ff | 6.37, 6.35 | 0.93, 0.83 | 1.423, 1.420 | 22.69, 19.46 | 0 of 1,120, both |

Every row is met at every corner before and after (bandwidth 3.5 to 6.5 MHz, peaking at most 2.0 dB, jitter at most 5 ps, lock time at most 30 us). Each run took 9 to 11 s of CPU.

The gear does not act in TRACK, where the step and jitter runs are made, but those runs start from a cold start, and the gear changes the state in which each one locks (fine code, dither residue and phase within a tap). The bandwidth fitted on the step response therefore moves by up to 0.15 MHz (ff, N2 = 10, 5.94 to 6.08 MHz), which is the scatter of that fit. The model's phase-step response from fixed presets (`model --step` on the tt record at band 24, fine 159, ILFD code 12), which starts in TRACK with no pull-in, is identical to the last digit for the two builds.
