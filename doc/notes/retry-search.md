# Retry that keeps the search

A retry of the sequencer (a false lock at the check, a final relock abandoned, or a final relock not run because its code had been abandoned) sent the sequencer through RESET. The search started again from bit 3 with the SAR, the measured band gain and the abandoned code cleared, and ran the same measures and the same relocks as the search that had failed. The slowest single search of the model took 19.9 us at ss, so a false lock found at the final check gave a lock near 40 us against the 30 us of the specification's cold start. The model's cold starts made no retry at tt and ss, so nothing had run a cold start with a retry on the measured blocks.

## Cause in figures

The model now runs each cold start a second time with a fault of its surroundings, the ILFD dividing by 3 in the relock whose check ended the search (notes on the loop model, retry_lock_us). On the sequencer that retried through RESET (the logic files of commit ff7277a built into the model of commit f579248) every faulted start held lock after one retry, but the slowest took 32.90 us at tt (N2 = 15), 36.03 us at ss (N2 = 16) and 30.96 us at ff (N2 = 13), each about the search twice.

## Fix

A retry no longer runs the search again (logic reference, Retry). It keeps the SAR's result, the measured band gain and the codes whose relock was abandoned or called false, and goes straight to START for one more cold relock. The SAR now keeps the other code of the final pair with its own FD count, and the retry relocks on that code when it has not failed, else on the final code again, which is the case when the search ends on code 0 because code 0 is fast. A relock on a failed code is not run for the rest of the search, where only the last abandoned code was skipped before. A false lock at an intermediate bit counts one retry and the search goes on with the next bit, and a final relock that is not run because its code failed moves to the other code without a second count. Three retries are still allowed before cal_fail. A write of N2, the restart bit and a loss of lock still start a new search with nothing kept.

A relock that fails now also ends the warm start of the code that locked before it, because it overwrites the band and fine code that the filter held for that lock. No run changed with this part alone: the model printed the same lines at tt, ss and ff with and without it.

The logic grew by a 16-bit register of failed codes in place of the abandoned code's 5 bits, and by 16 flops in the SAR for the other code and its count. ORFS synthesis in the flow run below gave 8,926 cells, 1,036.9 um2 and 605 flops, against 8,772 cells, 1,024 um2 and 578 flops in the flow run of commit 3c45839 (notes on the logic size).

## Figures after the fix

Model on the blocks of the sign-off run of commit d08a461 (`build/model/model /tmp/hcg/blocks/d08a461/CORNER.txt`), before on the logic of commit ff7277a and after at commit f579248:

| corner | lock_us before | lock_us after | retry_lock_us before | retry_lock_us after | slowest faulted start after |
|---|---|---|---|---|---|
| tt | 17.69 | 17.69 | 32.90 | 23.55 | N2 = 15, map_offset -3, one faulted relock called false |
| ss | 19.92 | 19.92 | 36.03 | 25.11 | N2 = 12, map_offset 1, two faulted relocks abandoned, because 9 GHz lies above the DCO's range at ss |
| ff | 18.79 | 15.98 | 30.96 | 22.12 | N2 = 11, map_offset -3, one faulted relock called false |

cold_start_failures, retry_failures and retry_unforced were 0 at every corner, and every faulted start made exactly one retry. Every other figure of the model (bw_mhz, peaking_db, jitter_ps, false_lock_distance_bands, drift_lost_lock) printed as before. At ff 34 of the 1,120 cold starts without the fault make a retry, before the fix and after it, and lock_us at ff fell from 18.79 to 15.98 us because those retries no longer repeat the search. The usual cold start is unchanged at tt and ss and still misses the design target of 12 us in the plan. The model took 3.5 to 11 s a corner in wall time on the shared machine, against about 2 s without the faulted starts.

The logic bench (`signoff sim signoff/henclockgen.toml logic` at commit f579248) passed 590 checks with no failure and no listed miss, and the reset test saw no unknown bit. In the divide-by-3 case at tt the search called code 2 false at 9.20 us, kept the band gain measured before (62), went on with bit 0, skipped code 2 and relocked on code 3, with a lock at 13.21 us (13.76 us before). At ff code 0 was called false at 9.48 us and relocked once more, with a lock at 15.00 us (16.37 us before). The calibration that cannot succeed ends in cal_fail after 3 retries and one search, at about 10 us instead of 25 us. `make seq-lockstep` compares the shared arithmetic against the reference with the same retry (notes on the logic size).

The flow (`signoff sim signoff/henclockgen.toml flow --corner tt` at commit f579248, four threads, on a machine loaded to about 8 runnable processes) routed with setup_slack_ps = +96.3, hold_slack_ps = +16.9 and violations = 0, against +71.9, +18.2 and 0 in the sign-off run of commit d08a461. It took flow_seconds = 958 (16.0 minutes) and cpu_s = 2,439.

## A planted fault that the forced-retry starts hid

In the clean-clone run of `.ci/run` at commit 08bd2a6 the fine_unit fault (the fine bank's unit four times too large) was not caught. Its model bench printed bw_mhz = 43.3, which fails bandwidth_high, but then exited 1, because the forced-retry part threw on the first start that held no lock without the fault ("no lock without the fault, so no relock can be forced"). Sign-off reads no figure from a bench that exits non-zero, so the row had no value and the fault counted as a crash. A start that never locks is a figure of the design, not a failed simulation, so such a start now counts as a failure of the run's length (80 us) in retry_failures and retry_lock_us, as the plain cold starts do, and the bench goes on. On that fault's own block record (`build/model/model` on the fault run's tt blocks) the bench now ends with exit 0, bw_mhz = 43.3, retry_failures = 270 and retry_lock_us = 80. On the clean records of the same run the figures did not change.
