# Logic review: faults and fixes

The design review of the logic as built ran `hcg_ctrl` around a behavioural model with the DCO and the ILFD scaled together by k = 0.745 (ss) and 1.19 (ff) and the band map off by e bands. It found five faults. Each is fixed in the logic and has logic-bench cases that failed before the fix and pass after it.

## Faults

| fault | cause | fix | logic-bench case |
|---|---|---|---|
| band check calls a correct lock false at ss and ff (ss, N2 = 10, e = -2, ended in cal_fail) | the expected band used the typical corner's band gain, so an early stop's offset was off by (1 - k) of itself, up to 2.6 bands | the gain is measured in each cold relock from its first frequency-mode move and the change of count it causes, and the check compares positions in fine codes against B_CHECK + 0.5 bands | ss and ff, e from -2 to +2, N2 = 10, 12, 14, 16 |
| cold start with one retry took 38.0 us at ff, N2 = 10, against the specification's 30 us | at ff the 5.0 GHz channel clears every bit, and code 0 was relocked after bits 3, 2 and 1 without a measure of its own, so none of those locks could end the search | code 0 is measured when bit 3 clears. If it is still fast it is final, otherwise its lock can stop the search early like any kept trial. After bit 0 a code that already has a count is not measured again | divide-by-3 at ff, N2 = 10: 16.14 us with the retry |
| a relock that cannot lock took 7.4 us to abandon and then ran again (tt, N2 = 15, e = -1, lock at 18.0 us) | after a short window read -2, the long window's move took the DCO out of code 8's divide-by-2 range. The free ILFD then read -109, -108 and -109, and the shrink from -109 to -108 hid the stall | a long window that reads more than 16 after a short window of at most 2 abandons the relock, and a relock on a code abandoned earlier in the search is not run (the last one becomes a retry) | abandoned after 3.23 us, not repeated, lock at 8.34 us |
| the early stop left 1.6 to 2.5 % ILFD margin against the 5 % design target (ff, N2 = 14, e = -1), and the drift case drifted the DCO alone | EARLY_STOP_COUNT = 23 came from 3 % of the range, and the FD truncates, so a true -23.99 reads -23 | EARLY_STOP_COUNT = 19, which is 5 % of the target inside the smallest range (L = 25 %) less one count. In TRACK the ILFD code follows the DCO's position. The bench drifts the ILFD with the DCO | early stop margin at ff, N2 = 14 (24.7 %), and DCO and ILFD drifting together at N2 = 15 and 16 |
| the logic reference gave the frequency-mode move for negative counts with the wrong sign (27.5 counts at c = -40, against 52.5 in the logic) | the formula was written as c - c\|c\| / 128 | the reference gives the move as g (-c + c^2 / 128), the second-order expansion of 128 (128 / (128 + c) - 1) | none, a text fault |

## Departures from the proposed fixes

The review proposed stepping the ILFD code once per two bands of drift. Stepping only after two bands would let the ILFD's centre fall two bands (7.6 % at 8 GHz) behind the DCO, which is more than the 5 % that an early stop may leave. The code therefore steps when the DCO's position (band and fine code) has moved 1.125 bands from where the code was set, and its reference moves by two bands, so the ILFD stays within 1.125 bands of the DCO with a quarter of a band of hysteresis. The rate is still one code per two bands.

The proposed gain measure alone was not enough. With the band check on positions and B_CHECK exactly 3 bands, ss at e = -2 and N2 = 12 ended in cal_fail, because that relock's first move was too small to measure (counts -3 then +2) and the earlier relock had lost the ILFD, so the table's gain was used. The check now allows B_CHECK + 0.5 bands on positions, which is the rule of B_CHECK whole bands in the architecture's Logic section. The review found a divide-by-3 lock at least 9.5 bands from the correct band at every corner, and the divide-by-3 runs below are all still caught.

## Bench cases changed by the fixes

Two checks of the earlier bench described behaviour that the fixes remove, and they were changed.

| case | earlier check | check now | reason |
|---|---|---|---|
| early stop on the bit-3 trial, N2 = 15 | stopped early on code 8, band at least 4 from the map | no early stop on code 8, 5 % margin | code 8 reads -21 there and would leave 4.2 % of its range. A new case with the ILFD 1.3 bands higher keeps the early stop 5 bands from the map (code 8 reads -17, band 22, 8.4 % margin) |
| target 1.1 codes above the bit-1 code, N2 = 10 | code 2 or 3 kept | code 2 or 3 kept, or code 0 stopped early, and 5 % margin | code 0 is now measured and reads -16 there, so its lock ends the search with 9.0 % margin |

## Runs

The lower early-stop count costs time at tt. The cold starts at N2 = 12 and 15 now take 13.16 and 12.97 us (5.78 and 4.20 us before), because the early stops on codes 4 and 8, which left under 5 % of the ILFD's range, are no longer taken. Both miss the 12 us design target for a usual cold start and meet the specification's 30 us.

The new bench, before the two cases with e = +3 were added, was run on the logic as it stood before the fixes (a copy in /tmp). 10 of its 547 checks failed: the ss start at e = -2 and N2 = 10 (cal_fail), the divide-by-3 case at ff (lock after 39.12 us with the retry), the relock beyond the ILFD's range (abandoned late and repeated), the N2 = 15 start that stopped early with 4.2 % margin, and both cases with the ILFD drifting (lock lost at N2 = 15, 1.5 % margin left at N2 = 16). The early-stop margin case at ff passed on that logic too, because the bench's jitter never lets code 8 read +1 there. On the fixed logic all 569 checks pass.

The behavioural model of the review was also run, outside the project, on the fixed logic over ss, tt and ff, e from -2 to +2, N2 = 10 to 16 and 4 start phases (420 cold starts). Every start locked with no retry, the slowest in 16.3 us (ss, e = -1, N2 = 16), with at least 6.0 % ILFD margin. 54 of them exceed the 12 us design target for a usual cold start. The review's own sweep of the logic before the fixes, over the same grid, had 4 starts ending in cal_fail and 78 over 12 us. The divide-by-3 construction at ss, tt and ff over N2 = 10 to 12 and the same phases caught every false lock and locked within 20.7 us with the retry. With e = -3 at ss the band check still calls correct locks false (N2 = 12, 14 and 15), as expected for a map error beyond the 2 bands allowed.

Synthesis of `hcg_ctrl` by Yosys grew from 6,556 to 9,038 generic cells and from 364 to 516 flops. Most of the growth is the gain division and the position comparison.
