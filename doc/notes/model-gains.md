# Loop gains from the model

The gains are stated at N2 = 16 in fine codes per TDC step times 2^8, and the register block scales them as 1/N2. `build/model/model --gains FILE` finds them in two steps. The linear loop L(z) = z^-2 (alpha + beta / (1 - z^-1)) / (1 - z^-1), with alpha = Kp K_fine / (Delta f f_ref) at the band and fine code that hold 8.0 GHz, gives KP_AT_16 for a 5 MHz bandwidth at each whole KI_AT_16, and the KI whose damping alpha / (2 sqrt(beta)) lies nearest 1.1 is kept. KP_AT_16 is then corrected by the ratio of 5 MHz to the bandwidth fitted on the logic's own step response at N2 = 16, at most three times. KI_AT_16 moves in steps of 1/256 of a fine code per TDC step, about 25 % of its value near 4, so the damping cannot be set closer than that.

## Results

Block figures from the model bench at each corner (at tt, DCO band 24 holds 8.0 GHz at fine 159, K_fine 1.70 MHz a code, W 180, TDC step 6.27 ps), recorded by the bench in its run folder, with the model rerun on them by `--gains` and `--with-gains` and the logic as committed after its review.

| attempt | gains (KP_AT_16, KI_AT_16) | worst bandwidth tt, ss, ff (MHz) | worst peaking (dB) | lock_us tt, ss, ff | cold starts without a held lock |
|---|---|---|---|---|---|
| the logic's defaults, sized on the first cut | 330, 7 | 10.42, 7.99, 12.77 | 0.95 | 17.1, 18.6, 14.6 | none |
| linear model 186 and 4, KP corrected on the fitted step response at tt | 179, 4 | 5.33, 4.18, 6.34 | 1.10 | 80, 22.4, 16.5 | 3 at tt |
| KP lowered to centre the spread between ss and ff | 170, 4 | 5.16, 4.04, 6.06 | 1.21 | 80, 80, 80 | 13 at tt, 1 at ss, 5 at ff |
| 179 and 4, with the sequencer's lock timeout raised from 512 to 1023 cycles on a copy of the logic | 179, 4 | 5.33, 4.18, 6.34 | 1.10 | 19.1, 22.4, 16.7 | none |
| 179 and 4 as the logic's defaults, with MAP_OFFSET_RESET = -1, the lock timeout at 1,024 cycles, and map_offset from -3 to +1 in the cold starts | 179, 4 | 5.31, 4.20, 6.37 | 1.05 | 20.8, 22.4, 22.7 | none of 1,120 at each corner |

The first four rows wrote the gains to the register block and took map_offset from each corner's own blocks (-1 at tt and ss, 0 at ff), which the chip cannot do. The last row is the logic with its own reset values at every corner, rerun by `build/model/model` on the records in `/tmp/hcg/model/tt`, `ss` and `ff` (outputs in `/tmp/hcg/tune/rerun`, about 12 s a corner). `build/model/model --gains` on the tt record with map_offset -1 again gives KP_AT_16 186 and KI_AT_16 4 from the linear model and 179 after the correction on the fitted step response (5.08 MHz at N2 = 16, fitted damping 1.31, against the linear model's 1.1).

The whole model bench at tt with these defaults and new block measurements (`/tmp/hcg/tune/model-tt`) gave 5.32 MHz, 0.94 dB and lock_us 20.8 with no failed start, and the same centring map_offset of -1.

MAP_OFFSET_RESET is -1 because the model's centring value is -1 at tt and ss and 0 at ff, and the ilfd bench's mean map error is -0.74 bands at tt, -0.82 at ss and -0.22 at ff (note on the ILFD bias from a replica stage). The 160 cold starts a channel with map_offset from -3 to +1 then cover 3 bands below the value that centres ff.

With 330 and 7 the bandwidth row fails at every corner. With 179 and 4 the bandwidth and peaking rows are met at every corner, and the spread over corners and channels is 1.52, inside the 1.84 that one cycle of latency tolerates. Every start that then failed began from the phase that leaves the divided clock half a period from the set point after sync. At the lower gains the phase mode needs about 500 cycles to pull in from there, and the sequencer's 512-cycle lock timeout abandons the relock, so lower KP makes it worse. With the timeout at 1023 cycles (the largest its 10-bit timer holds) every row of the model is met at every corner. The logic now has an 11-bit timer and a timeout of 1,024 cycles, so a later change of the timeout cannot wrap the comparison. The model scans the phase after sync over the whole period because no bench measures where the divider's release puts the divided clock.

## First-cut figures

On the first-cut figures typed in `tests/cases/model/first_cut_tt.txt` (K_fine 2.35 MHz a code), the same search gave KP_AT_16 132 and KI_AT_16 2, with 4.79 to 5.30 MHz over the three channels.
