# Learned ratio on the measured DTC

The logic learns r from the dither's half alone, which is exact only when one half of the dither spans exactly one TDC step (notes on the DTC dither). DITHER_STEP = 9 and RATIO_RESET = 7316 (0.1116) were set for a DTC LSB of 0.7 ps. The DTC as measured by the model bench at commit 2257907 has an LSB of 0.507, 0.550 and 0.507 ps at tt, ss and ff, so a half spans 0.73, 0.62 and 0.86 of the TDC step (6.27, 8.02 and 5.33 ps), and r settles below the true ratio. r was read from the logic's register after the 2^18-cycle jitter runs:

| corner | true r over the 32 codes around code 211 | r, every source | r, no random source | half of the dither in TDC steps |
|---|---|---|---|---|
| tt | 0.0803 | 0.0680 | 0.0685 | 0.73 |
| ss | 0.0682 | 0.0450 | 0.0416 | 0.62 |
| ff | 0.0943 | 0.0902 | 0.0916 | 0.86 |

Note that the true ratio moves by -15 % at ss and +17 % at ff against tt, because the DTC's LSB hardly moves over corners while the TDC's step does. A dither of whole TDC steps can therefore be exact at one corner only.

The same model was rebuilt with the logic's parameters taken from the measured DTC at tt, DITHER_STEP = 12 (round(6.27 / 0.507)) and RATIO_RESET = 5297 (0.0808), by `make BUILD=/tmp/hcg/model/exp12 MODEL_PARAMS="-GDITHER_STEP=12 -GRATIO_RESET=5297"`, and run by `build/model/model` on the block records of the same three runs:

| figure | tt, as built | tt, 12 codes | ss, as built | ss, 12 codes | ff, as built | ff, 12 codes |
|---|---|---|---|---|---|---|
| r, every source | 0.0680 | 0.0797 | 0.0450 | 0.0639 | 0.0902 | 0.0933 |
| jitter_ps | 0.699 | 0.746 | 0.870 | 0.910 | 0.631 | 0.671 |
| jitter_none_ps | 0.508 | 0.517 | 0.573 | 0.626 | 0.499 | 0.500 |
| tone_dbc (bound) | -60.18 | -59.77 | -60.41 | -57.57 | -59.29 | -59.20 |
| bw_mhz | 5.55 | 5.45 | 4.63 | 4.57 | 6.38 | 6.51 |

With 12 codes r lands within 1 % at tt and ff and 7 % low at ss. The jitter rises by 0.04 to 0.05 ps, and the bandwidth at ff rises to 6.51 MHz, past the limit of 6.5 MHz. Neither rise was traced further. A likely cause of the second is that a dither of whole steps makes the TDC's mean gain exactly one over its step, where the narrower dither leaves it a little lower. The as-built parameters meet every row, and the error in r costs little: the residual (r_true - r) d is white at the filter's input and reaches the output through the loop's low pass. No parameter of the logic was changed on the branch. The setting of DITHER_STEP and RATIO_RESET from the measured DTC is the logic's, and it should be made with the bandwidth at ff in view, or after the loop-gain calibration holds the bandwidth.
