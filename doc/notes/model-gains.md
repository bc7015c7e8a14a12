# Loop gains from the model

The gains are stated at N2 = 16 in fine codes per TDC step times 2^8, and the register block scales them as 1/N2. `build/model/model --gains FILE` finds them in two steps. The linear loop L(z) = z^-2 (alpha + beta / (1 - z^-1)) / (1 - z^-1), with alpha = Kp K_fine / (Delta f f_ref) at the band and fine code that hold 8.0 GHz, gives KP_AT_16 for a 5 MHz bandwidth at each whole KI_AT_16, and the KI whose damping alpha / (2 sqrt(beta)) lies nearest 1.1 is kept. KP_AT_16 is then corrected by the ratio of 5 MHz to the bandwidth fitted on the logic's own step response at N2 = 16, at most three times. KI_AT_16 moves in steps of 1/256 of a fine code per TDC step, about 25 % of its value near 4, so the damping cannot be set closer than that.

## Results

Block figures from the model bench at tt (DCO band 24 holds 8.0 GHz at fine 159, K_fine 1.70 MHz a code, W 180, TDC step 6.27 ps), recorded by the bench in its run folder and rerun with `--gains` and `--with-gains`.

| gains (KP_AT_16, KI_AT_16) | source | bandwidth at N2 = 10, 13, 16 (MHz) | worst peaking (dB) | lock_us | cold starts without a held lock |
|---|---|---|---|---|---|
| 330, 7 | the logic's defaults, sized on the first cut | 10.20, 10.42, 10.21 | 0.69 | 16.3 | 0 of 448 |
| 179, 4 | linear model 186 and 4, KP corrected on the fitted step response | 5.19, 5.33, 5.08 | 0.97 | 80 (limit of the run) | 3 of 448 |

With 330 and 7 the bandwidth row fails (bandwidth_high, 6.5 MHz). With 179 and 4 the bandwidth and peaking rows are met at tt, and the spread over the three channels is 1.05, well inside the 1.84 that one cycle of latency tolerates. The same gains leave 3 cold starts without lock: 2 at N2 = 10 and 1 at N2 = 12, all from the start phase that puts the divided clock half a period from the set point after sync. At the lower gains the phase mode needs about 500 cycles to pull in from half a period, and the sequencer's 512-cycle lock timeout then abandons some relocks. The lock_time row therefore depends on the phase that sync leaves, which the model scans over the whole period because no bench measures it, and on the timeout or an acquisition gain in the logic.

## First-cut figures

On the first-cut figures typed in `tests/cases/model/first_cut_tt.txt` (K_fine 2.35 MHz a code), the same search gave KP_AT_16 132 and KI_AT_16 2, with 4.79 to 5.30 MHz over the three channels.
