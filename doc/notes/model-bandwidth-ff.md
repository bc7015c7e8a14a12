# Bandwidth at ff with the dithered TDC

The dither makes the TDC's mean response linear with a gain of one over its step, where the limit cycle of the undithered loop left a lower effective gain. The fitted bandwidth therefore rose by 0.15 to 0.5 MHz at every corner, and at ff, where the loop gain is 1.17 times that at tt, it reached the limit of 6.5 MHz. The gains KP_AT_16 179 and KI_AT_16 4 are those of the undithered loop and were kept.

| run | DTC, logic | step runs | bw_mhz at ff | N2 = 10, 13, 16 (MHz) |
|---|---|---|---|---|
| model bench, commit 9f3a343, no dither | none | 8 | 6.29 | |
| model bench, commit 2257907 | 8d43b8b, DITHER_STEP 9 | 8 | 6.38 | 6.23, 6.38, 6.28 |
| model bench, commit b29d319 | 90b9e52, DITHER_STEP 13 (0163f67) | 8 | 6.44 | 6.27, 6.44, 6.42 |
| model bench, commit f250ac4 | 90b9e52, DITHER_STEP 13 (e13d9cc) | 8 | 6.509 | 6.27, 6.48, 6.51 |
| model bench, commit df7f512 | 90b9e52, DITHER_STEP 13 (e13d9cc) | 32 | 6.489 | 6.27, 6.49, 6.41 |

Every model bench run above is `signoff sim signoff/henclockgen.toml model --corner ff`. The runs at b29d319 and f250ac4 measured the same DTC and blocks and differ only in how hcg_dtc forms the products of r, yet the bandwidth moved by 0.07 MHz. Each dithered step response carries the dither's residual and the TDC's quantisation as noise, so the mean of 8 runs no longer pins the fit to a few hundredths of a megahertz. The step response is now the mean of 32 runs from different start phases (commit df7f512), which costs about 0.3 s of CPU a corner, and it gives 6.489 MHz at ff, 0.011 MHz inside the limit. bandwidth_high at ff is met, but within the fit's own scatter. It missed at f250ac4 with 8 runs.

Nothing was changed in the logic to move the bandwidth. The loop-gain calibration of the fourth revision, which holds the bandwidth at 5 MHz over corners, is the planned fix. Without it, a KP_AT_16 a few percent lower would be expected to restore a margin at ff, since the bandwidth moves nearly in proportion to KP, with room to spare at ss (4.61 MHz against the lower limit of 3.5 MHz). No such gain was run.
