# Learned ratio on the measured DTC

The logic learns r from the dither's half alone, which is exact only when one half of the dither spans exactly one TDC step (notes on the DTC dither). The first parameters of the logic, DITHER_STEP = 9 and RATIO_RESET = 7316 (0.1116), were set for a DTC LSB of 0.7 ps. The DTC of commit 8d43b8b, as the model bench measured it at commit 2257907, has an LSB of 0.507, 0.550 and 0.507 ps at tt, ss and ff, so a half spanned 0.73, 0.62 and 0.86 of the TDC step (6.27, 8.02 and 5.33 ps), and r settled below the true ratio. r was read from the logic's register after the 2^18-cycle jitter runs:

| corner | true r over the 32 codes around the centre code | r, every source | r, no random source | half of the dither in TDC steps |
|---|---|---|---|---|
| tt | 0.0803 | 0.0680 | 0.0685 | 0.73 |
| ss | 0.0682 | 0.0450 | 0.0416 | 0.62 |
| ff | 0.0943 | 0.0902 | 0.0916 | 0.86 |

The true ratio moves by -15 % at ss and +17 % at ff against tt, because the DTC's LSB hardly moves over corners while the TDC's step does. A dither of whole TDC steps can therefore be exact at one corner only.

The model was then rebuilt with DITHER_STEP = 12 and RATIO_RESET = 5297 from the measured DTC at tt (`make BUILD=/tmp/hcg/model/exp12 MODEL_PARAMS="-GDITHER_STEP=12 -GRATIO_RESET=5297"`) and run by `build/model/model` on the block records of the same three runs. r then landed within 1 % at tt and ff and 7 % low at ss, jitter_ps rose from 0.699, 0.870 and 0.631 ps to 0.746, 0.910 and 0.671 ps, and bw_mhz at ff rose from 6.38 to 6.51 MHz, past the limit of 6.5 MHz.

The logic now takes its parameters from the measured DTC (commit 0163f67: DITHER_STEP 13, RATIO_RESET 5299). On the same block records of commit 2257907 the model at commit b29d319 gave bw_mhz 6.545 MHz at ff (N2 = 13), again past the limit. On the DTC of commit 90b9e52, which the bench at commit b29d319 measured with an LSB of 0.490, 0.533 and 0.490 ps, it gives:

| corner | true r around code 279 | r, every source | half of the dither in TDC steps | bw_mhz | jitter_ps |
|---|---|---|---|---|---|
| tt | 0.0777 | 0.0780 | 1.02 | 5.47 | 0.752 |
| ss | 0.0661 | 0.0633 | 0.86 | 4.61 | 0.920 |
| ff | 0.0912 | 0.0897 | 1.20 | 6.44 | 0.676 |

r is now within 0.4 %, 4 % and 1.6 % of the true ratio, and every row is met, but the bandwidth at ff lies only 0.06 MHz inside its limit and moves by 0.1 MHz with the DTC's LSB. Neither rise of the bandwidth with the dither's span was traced further. A likely cause is that a dither of a whole step or more makes the TDC's mean gain exactly one over its step, where a narrower dither leaves it lower. The loop-gain calibration, which holds the bandwidth at 5 MHz, would take this margin back. No parameter of the logic was changed on the model's branch.
