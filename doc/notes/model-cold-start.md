# Cold starts in the loop model

## False locks from the frequency detector's band gain

On the first-cut block figures (`tests/cases/model/first_cut_tt.txt`, model at tt, `hcg_ctrl` as committed with FD_GAIN_AT_16 = 37 and BAND_GAIN_AT_16 = 53), half of the cold starts at N2 = 10, 12 and 13 ended in cal_fail, all of them with map_offset 2 bands above the value that centres the ILFD codes on the bands. Every other channel locked within 54 us.

| N2 | worst cold start (us) | starts without a held lock (of 64) |
|---|---|---|
| 10 | 80 (cal_fail) | 32 |
| 11 | 9.9 | 0 |
| 12 | 80 (cal_fail) | 32 |
| 13 | 80 (cal_fail) | 32 |
| 14 | 20.9 | 0 |
| 15 | 53.4 | 0 |
| 16 | 16.1 | 0 |

Cause. The expected band at a lock adds the target's offset from the measured code, in bands, to 2 code + map_offset. BAND_GAIN_AT_16 sets how many bands one count of the frequency detector stands for, and 53 corresponds to a fine gain of about 1.7 MHz a code at 8.0 GHz. The first-cut figures give 2.35 MHz a code, which corresponds to 37.8, so the offset was overestimated by 40 %. On the 5.0 GHz channel an early stop at code 6, 10 % from the target, put the expected band 1.8 bands above the lock, and the 2 bands of map_offset error then took it past B_CHECK. Each retry repeated the same search, so cal_fail followed.

Fix. The model prints the FD_GAIN_AT_16 and BAND_GAIN_AT_16 that the measured blocks give at 8.0 GHz. With both written to the register block (27 and 38), every cold start on the first-cut figures held lock, the worst at 19.1 us (N2 = 13). The constants in the logic must follow the redesigned DCO's measured fine gain, and the model bench reports the values at every corner.

## Register writes before reset release

The model writes N2 and map_offset through the register port. Writes on the first rising edges after rst_n rose were lost, because the logic leaves reset on the second rising edge after release, so every channel ran at N2 = 16. The model now holds its writes until the third rising edge.
