# Logic bench: failures met and runs

The logic bench closes the loops of `hcg_ctrl` around the behavioural model described in the logic reference. It was brought up case by case, and every failure below was a fault of the logic that the bench exposed. Each fix is in the logic. The cases added after the design review of the logic as built, and the two checks that its fixes changed, are described in the note on that review.

## Failures and fixes

| symptom | cause | fix |
|---|---|---|
| cold start at N2 = 10 ended in cal_fail, and so did a write of N2 while tracking | the long-window flag of frequency mode stayed set after a relock, so the next measure counted over 512 cycles and read four times too much. The expected band then fell 14 bands from a correct lock, which was called false on every retry | the long window is an output of the FREQ state only, and every measure is 128 cycles |
| the PI testbench's hold case read one code above the held value | without run, the dither residue was still added on the first held cycle | the residue is added only while the filter runs |
| the divide-by-3 case took 34 us with one retry against 30 us, and a cold start at N2 = 10 took 15.2 us | each relock spent two short and two long windows in frequency mode, and a relock on the code that had just locked started again from the mapped band | frequency mode takes the second-order term of the count in a short window, and a relock on the code that locked last keeps that lock's band and fine code and starts on a long window (cold start at N2 = 10 down to 10.9 us) |
| in the divide-by-3 case frequency mode hunted (counts -44, +27, -11, +6 and then +2, -2 on every long window) and was abandoned after its window limit | a gain 1.5 times too high, as at 7.5 GHz against the 5.0 GHz scale, overshoots, and the quantised long count cannot settle | the moves are halved after the first change of sign in a relock, and the limit is 12 windows. The loop then locks at 7.5 GHz in divide-by-3 and the band check catches it |
| with the model at 1.2 of tt, N2 = 10 ended in cal_fail | the lock on code 0, a code never measured, was checked against the expected band from the bit-3 trial's count of +64, where the second-order estimate is 10 bands short | only a lock on a code with its own measure is checked, because only such a lock can end the search (code 0 is now measured when bit 3 clears) |
| ss, e = -2, N2 = 12 ended in cal_fail once the band check compared fine-code positions against exactly B_CHECK bands | the relock's first move was too small to give a gain (counts -3 then +2), the earlier relock had lost the ILFD, and the table's tt gain put the expected position 3.0 bands from the lock | a lock is false only beyond B_CHECK + 0.5 bands, the rule of B_CHECK whole bands in the architecture's Logic section |

## Fault check

`tests/faults/sar-sign.patch` was applied with `git apply` to a copy of `rtl/`, `tb/` and `tests/` in `/tmp` (its hunk moved by two lines with the review's fixes and was regenerated). The logic bench then printed `failures = 118` of 199 checks (most cold starts end in cal_fail), against `failures = 0` of 569 on the clean copy. With the gains, map_offset and lock timeout set from the loop model the patch still applies unchanged, and the bench on the patched copy again printed `failures = 118` of 199 checks. With the gear shift of phase mode the clean bench prints `failures = 0` of 582 checks with no listed miss, and a copy of the tree patched with `patch -p1` printed `failures = 121` of 203 checks, so sign-off can now see the fault turn logic_bench from passing to failing. The C++ runner `build/tb/logic_bench`, run from a copy of `rtl/`, `tb/` and `tests/` patched with `patch -p1` at commit ff7277a, printed the same `failures = 121` of 203 checks.

## Runs

| run | result | time |
|---|---|---|
| `make run-bench COMMAND=tb/logic/logic_bench.sh CORNER=tt` | checks = 569, failures = 0, reset_unknowns = 0, cold_start_us_max = 16.29 | 40.7 s wall, 40.5 s CPU, one core |
| the same bench with KP_AT_16 = 179, KI_AT_16 = 4, MAP_OFFSET_RESET = -1 and a lock timeout of 1,024 cycles (`/tmp/hcg/tune/logic`) | checks = 569, failures = 1, listed_misses = 1 (the R1 case locks 822 cycles after the release, against its check of 512), reset_unknowns = 0, cold_start_us_max = 16.54 | 41 s |
| the same bench on the copy with the SAR sign fault, with those constants | checks = 199, failures = 118, reset_unknowns = 0 | 64 s |
| the same bench on the copy with the SAR sign fault | checks = 199, failures = 118, reset_unknowns = 0 | 61 s |
| the same bench on the logic before the review's fixes | checks = 547, failures = 10, cold_start_us_max = 17.98 | 54 s |
| `make rtl-test` | PI testbench 22 passed, lock testbench 22, logic bench 569, reset test 4, smoke deck 9, none failed | 70 s with the vlnggen build |
| `make rtl-test` with those constants | PI testbench 22 passed, lock testbench 22, logic bench 568 and the R1 check as a listed miss, reset test 4, smoke deck 9, none failed | 39 s without the vlnggen build |
| `make run-bench COMMAND=tb/logic/logic_bench.sh CORNER=tt` with the gear shift of phase mode (notes on the gear shift) | checks = 582, failures = 0, listed_misses = 0, reset_unknowns = 0, cold_start_us_max = 16.54 | 46.6 s wall, 43.3 s CPU |
| the same bench on the copy with the SAR sign fault, with the gear shift | checks = 203, failures = 121, reset_unknowns = 0 | 82 s |
| `make test` with the gear shift | PI testbench 30 passed, lock testbench 22, logic bench 582, reset test 4, smoke deck 9, none failed, no listed miss | 93 s for every test target |
| `build/tb/logic_bench` on the copy with the SAR sign fault, commit ff7277a with the C++ runner | checks = 203, failures = 121, listed_misses = 0, reset_unknowns = 0, cold_start_us_max = 8.85 | 53 s wall, 40 s CPU |

The rows before the last name `tb/logic/logic_bench.sh`, the shell runner that `build/tb/logic_bench` replaced after commit ff7277a with the same figures (Loop logic, Sign-off bench).

The register-block case now computes the gains it expects at N2 = 10 from the logic's KP_AT_16 and KI_AT_16, because it held the figures of the earlier defaults (529 and 11) and failed on the new ones for that reason alone.

The bench was also built by hand with `verilator --binary --timing` and passed 569 of 569 checks in 1.7 s (174 of 174 before the review's fixes). Its lock times differ from Icarus, because `$random` gives another jitter sequence there and a long window can read one count more. This run is not part of any make target.

The bench has no corner, so its time is the same in every run of the sign-off configuration.
