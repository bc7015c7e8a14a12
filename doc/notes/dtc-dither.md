# DTC dither and the learned ratio

The first dither of `hcg_dtc` was 4 LFSR bits a cycle, d uniform from -8 to +7 codes, and r was updated from the whole dither (r += 2^-16 y (2d + 1)). In the logic bench, with the DTC in the reference path at a true ratio of 0.1094 and r started 30 % above and below it, r settled at 0.1202 to 0.1221 either way, 10 % high, and the cases that want r within 2 % failed. A dither of 18 codes (two TDC steps at tt) learned as a whole settled at 0.1212 against 0.1116, 8.6 % high.

The cause is the TDC's rounding. The loop holds the phase error within a fraction of a step (the bench's TDC jitter is at most 1.5 ps either way), so the reading is close to round(r d) of the dither alone. A straight line fitted to that staircase over plus and minus one step has a slope about 1.1 times the ratio, and the update finds that line. The subtraction itself was right: the reading less r (d + e) then had a correlation of 0.0007 with d.

The fix splits the dither into a half (one bit) and a place uniform over one TDC step (DITHER_STEP = 9 codes), d = 9 h + p - 9. Averaged over the place, the reading is a straight line in the half whose slope is the ratio for any phase error, so r learns from the half alone (r += 2^-14 y s, s = +1 or -1). d stays uniform over two steps. On the same bench r settled at 0.11161 against 0.11164, with 0.75 % rms of its own noise, and the subtracted reading kept a correlation of 0.15 with d, the TDC's rounding, and none with the half (the logic's reference, DTC code and dither).

Runs: `vvp` of `tb/logic/hcg_ctrl_tb.sv` on the working tree between commits 9b77c9d and 1a22f57 (the first dither and the 18-code dither, neither committed), and `signoff sim signoff/henclockgen.toml logic` at commit 53985e3 for the fix.
