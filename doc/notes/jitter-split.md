# Jitter split in the time domain

The model's linear split did not add up to its time-domain jitter. At tt the linear sources came to 0.72 ps together, the run with every source gave 1.74 ps and the run with no random source 1.51 ps. The random sources are 0.37 to 0.71 ps on the linear model, far below the TDC's step of 5.3 to 8.0 ps, and the TDC is not dithered. The phase wanders inside one step until it crosses a threshold, and the loop turns it back. That limit cycle is deterministic and sets most of the jitter. The linear model treats the TDC as white quantisation noise and adds every source in power, which holds for neither.

## Fix

The model now judges the split on time-domain runs (`jitter_split` in the model): the run with no random source, one run with each random source alone, and the run with every source, all of 2^18 reference cycles at N2 = 16 on seed 1. Each source's generator is seeded from the run's seed and the source alone, so a source alone draws the same sequence as in the run with every source. The report prints each run's jitter, each run less the run with none in power (as a signed root, since the reference's noise lowers the jitter), and the largest tone of the noiseless run. The four extra runs cost about 1.8 s of CPU a corner.

On the block records of the clean-clone sign-off run of commit d08a461 (`build/model/model` at commit 975256b):

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_none_ps | 1.511 | 1.904 | 1.223 |
| jitter_dco_thermal_ps | 1.614 | 2.041 | 1.321 |
| jitter_dco_flicker_ps | 1.902 | 2.303 | 1.557 |
| jitter_reference_ps | 1.426 | 1.794 | 1.146 |
| jitter_edges_ps | 1.500 | 1.868 | 1.224 |
| jitter_ps | 1.739 | 2.188 | 1.437 |
| jitter_random_ps | 0.860 | 1.078 | 0.754 |
| limit_cycle_spur_dbc | -25.60 | -25.34 | -28.36 |
| limit_cycle_spur_offset_mhz | 0.1529 | 0.0145 | 0.1226 |

The model bench at tt (`signoff sim signoff/henclockgen.toml model --corner tt` at commit 975256b) printed the same `jitter_ps` as that sign-off run, 1.73218 ps, and the split within 0.04 ps of the rerun (`jitter_none_ps` 1.5108, `limit_cycle_spur_dbc` -25.61 at 0.1530 MHz). Its model part took 4.9 s, and the bench 350 s of wall time and 496 s of CPU (`cpu_s`) beside other work.

DCO flicker alone adds 13 to 18 times its linear power, DCO thermal noise 1.4 to 2.9 times. The tone at the limit cycle's fundamental carries 1.48, 1.52 and 1.07 ps rms of the noiseless run's 1.51, 1.90 and 1.22 ps.

## Telling a tone from the floor

The tone is read from one 2^18-point FFT of the noiseless run's output timing error with a four-term Blackman-Harris window. A first cut took the floor as one median of the bins on both sides of the lobe together (256, then 64 each side) and a margin of 15 dB. On a record of 1/f^2 noise alone the steep low end then read as a tone at 12.8 kHz, because most of the bins around it lie higher in frequency and far lower in density. Two changes were made:

- The floor is the geometric mean of the medians of the 64 bins on either side of the lobe, which follows a floor that falls as a power of the offset.
- The margin is 20 dB. In 20 records each of white and of 1/f^2 noise (2^18 samples, fixed seeds) the largest peak of the noise alone stood at most 15.9 dB and 14.4 dB above that floor.

The model's unit test reads tones of known power and frequency in white noise and on a 1/f^2 floor, and checks that noise alone and a tone 5 dB above the floor give no tone.

## Dithered TDC

The DTC in the reference path now dithers the TDC (DTC code and dither in the logic's reference), and the logic subtracts r (d + e) from the reading again. The model delays ref_d by the measured DTC curve at the code the logic registered, with the DTC's measured noise as a sixth random source (`dtc`). `jitter_ps` and the split come from the dithered runs, and the runs with every source and with none are repeated with the dither off through its register for comparison (`jitter_undithered_ps`, `jitter_undithered_none_ps`). `tone_dbc` is the largest tone of the dithered run with no random source, and `tone_undithered_dbc` that of the undithered one.

Model bench runs through `signoff sim signoff/henclockgen.toml model --corner <corner>` at commit b29d319 (the logic of commit 0163f67 with DITHER_STEP 13 and RATIO_RESET 5299, the DTC of commit 90b9e52), one corner at a time:

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 0.752 | 0.920 | 0.676 |
| jitter_none_ps | 0.513 | 0.630 | 0.507 |
| jitter_dco_thermal_added_ps | 0.416 | 0.567 | 0.321 |
| jitter_dco_flicker_added_ps | 0.283 | 0.293 | 0.252 |
| jitter_reference_added_ps | 0.186 | 0.184 | 0.182 |
| jitter_edges_added_ps | 0.081 | 0.123 | 0.069 |
| jitter_dtc_added_ps | 0.042 | 0.049 | -0.006 |
| jitter_random_ps | 0.550 | 0.671 | 0.447 |
| tone_dbc (bound, no tone found) | -59.86 | -57.50 | -58.93 |
| tone_offset_mhz | 2.85 | 1.69 | 2.60 |
| jitter_undithered_ps | 1.640 | 2.042 | 1.378 |
| jitter_undithered_none_ps | 1.518 | 1.958 | 1.254 |
| tone_undithered_dbc | -25.98 | -25.49 | -27.34 |
| tone_undithered_offset_mhz | 0.121 | 0.097 | 0.189 |
| linear sum of squares | 0.732 | 0.947 | 0.626 |

The dither removes the limit cycle. The run with no random source falls from 1.52 to 0.51 ps at tt, and what is left is the TDC's quantisation as white noise through the loop (0.46 ps linear) with the fine code's (0.24 ps). In none of the dithered runs does a peak stand 20 dB above its floor, so `tone_dbc` is the bound, the largest power in the main lobe of any peak with the floor included. It is set by the in-band floor of the TDC's quantisation (about -100 dBc/Hz over a lobe of 10.5 kHz) and moves by about 1.5 dB from one record to the next (the rerun of the plots on the same block records gave -59.37, -56.35 and -58.54 dBc). It meets the row of -50 dBc with 7.5 dB or more to spare, and misses the stretch of -60 dBc at every corner. The undithered runs repeat the limit cycle of before (1.52 ps and -26.0 dBc at 121 kHz at tt).

With the TDC linear, the time-domain and linear splits agree. The random sources add 1.15, 0.90 and 1.43 times their linear power at tt, ss and ff, against 2 to 4 times without the dither, the single-source parts add in power to within 0.01 ps of the run with every source, and the linear sum of squares lies within 0.05 ps of `jitter_ps`. The DTC's noise (88, 137 and 62 fs rms at full code) adds at most 0.05 ps.

The whole bench took 624, 649 and 640 s of CPU (`cpu_s`) and 5 min 39 s, 5 min 46 s and 4 min 51 s of wall time on a machine loaded with other benches, of which the DTC's curve, power and noise took 96, 118 and 134 s of wall time and the model 12.1, 12.3 and 8.8 s.

The first runs of the dithered model, at commit 2257907 with the logic's first DTC parameters (DITHER_STEP 9 and RATIO_RESET 7316, set for a 0.7 ps LSB) and the DTC of commit 8d43b8b, gave jitter_ps 0.699, 0.870 and 0.631 ps and tone_dbc -60.18, -60.41 and -59.29 dBc at tt, ss and ff (notes on the learned ratio on the measured DTC).
