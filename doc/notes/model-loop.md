# Loop model

The loop model is an event-driven C++ simulator of the whole PLL that steps once a reference cycle. It runs `hcg_ctrl` itself through Verilator's C++ interface, so the sequencer, the frequency detector, the SAR, the PI filter with its dither and band stepping, the lock detector and the DTC's code with the TDC's subtractive dither are the RTL. The analog blocks are behavioural and take their tables, gains and noise from the block benches at the same corner. The model bench (`build/model/bench`, from `model/bench.cpp`) measures the blocks through the shared bench library and then runs the model, so every figure it prints comes from the model on blocks simulated at that corner.

## Blocks

Between two reference edges the codes that the logic registered on the first edge hold, so every phase advances linearly and no edge needs a time step of its own.

| block | behaviour | figures it takes |
|---|---|---|
| DCO | frequency of (band, fine) from the band table and the fine table. The period of each band moves with the fine code as the measured table's period does at its own band, so the fine table's DNL is carried to every band. Stopped while dco_en is low. | every band at fine 0 and 255, all 256 fine codes at the band that holds 8.0 GHz, W, L(f) at that band |
| ILFD | divides by 2 while the DCO lies in the code's lock range, by 3 inside its divide-by-3 range, and otherwise runs at the code's free-running frequency, as it does while the DCO is stopped. Pulling outside the lock range is not modelled. | free-running frequency and divide-by-2 range of each code, divide-by-3 range of the code kept on the 5.0 GHz channel |
| divider | counts ILFD cycles by N2 = n + 1. divq_i leads divq_q by one divided cycle (a quarter of their period). sync holds the counter, and it restarts from the run's start phase on the reference edge that releases it. | none |
| DTC | delays the reference edge that the TDC and the lock window sample (ref_d) by the measured delay at `dtc_code`, the code that the logic registered on ref's falling edge in the cycle before. The delay is taken against the delay at the code that the logic puts out with the dither off (its centre code, read from a fresh hcg_ctrl at the run's N2), so the TDC's set point and the placement of a phase step keep their meaning. A step of the wrong sign in the curve is the DTC's own DNL and is simulated as it is. | every code's delay from ref_in to the DTC's output, rms delay noise at full code |
| TDC | tap j holds div as it was (set point + (j - 7.5) step) before ref_d, so eight ones read zero at the set point, and the clipped patterns (all ones, all zeros, the falling edge) come out of div's own waveform | set point, step |
| lock window | in1 while the divided edge nearest ref_d lies within dT of the window centre, in2 within 2dT | centre, dT, 2dT |
| duty detector | the comparator reads the DCC code against mid range, inverted by det_chop, so the DCC search runs but does not act on the loop | none |

## Noise

Every source is a seeded sequence, one sample a reference cycle, made by shaping white Gaussian noise in frequency to the source's one-sided density.

| source | density | enters at |
|---|---|---|
| DCO, thermal and flicker | L(f) = L(1 MHz) (1 MHz / f)^2 (1 + f_c / f), scaled by the carrier squared from the measured carrier | the DCO's phase |
| reference | -140 dBc/Hz at 10 kHz falling to -155 dBc/Hz at 1 MHz, flat above | the reference edges |
| dividers and TDC | white, rms edge jitter per sample | the TDC's sampling instant |
| DTC | white, the measured rms delay noise at full code on every code | the TDC's sampling instant |
| fine-code and TDC quantisation | from the logic itself (the fine code's dither, the DTC's dither and the reading) | |

The DCO's noise is the DCO bench's estimate from the impulse sensitivity function (charge kicks in one transient) and .noise at bias points of the cycle, so the integrated jitter is an estimate on the same grounds. The noise that refbuf, the TDC, the ILFD and tspc_div add to each comparison of div's edge with ref's edge is measured by the model bench at its corner, from .noise at bias points along each edge of their paths (notes on the edge noise of the dividers, the reference buffer and the TDC), and enters the loop as white timing noise on the TDC's sample. The DTC's noise is measured the same way by the DTC bench's own code at full code and is drawn from its own generator, seeded from the run's seed like the edge noise.

`record.error`, the phase error that the step response, the drift case and the cold-start trace read, is taken at the reference edge delayed by the DTC's centre code, with the edge and DTC noise but without the dither's delay, so the dither does not enter those figures.

## Measurements

| figure | how it is made |
|---|---|
| jitter_ps | a cold start to lock at N2 = 16 with every source on and the TDC dithered, 1,500 cycles of settling, then 2^18 reference cycles of the DCO's time error at the reference edges. Welch spectrum with Hann windows of 2^16 samples, half overlapped, integrated from 10 kHz to 125 MHz. When N2 = 16 does not hold lock, the breakdown's sum of squares on the linear loop with the logic's gains, which leaves out the deterministic jitter of the logic, and the output says so. |
| breakdown | the linear loop fitted below, with each random source through its transfer (the DCO's through 1 - H, the reference's, the edge jitter's, the DTC's noise and the TDC's Delta^2/12 through H, the dithered fine code as white timing noise of g / sqrt(12) through 1 - H). A run with no random source gives the jitter of the quantisation in the logic, with the dither's residual. |
| tone_dbc | the largest tone from 10 kHz to 125 MHz of the dithered run with no random source, one 2^18-point FFT of its output timing error (notes on the jitter split, Telling a tone from the floor). Where no peak stands 20 dB above its floor, the figure is the largest power summed over the main lobe of any peak in the band with the floor included, which bounds any tone hidden there, and the output says so. tone_offset_mhz gives its frequency. |
| jitter_undithered_ps, tone_undithered_dbc | the same runs with every source and with none, with the dither and r's update turned off through the DTC control register before the write of N2, for comparison |
| bw_mhz, peaking_db | at N2 = 10, 13 and 16: a cold start, 1,500 cycles of settling, then every reference edge after the next one moved 30 ps early, so div reads 30 ps late. The mean of 32 runs from different start phases (8 before the dither, notes on the bandwidth at ff with the dithered TDC) is fitted by least squares with L(z) = z^-2 (alpha + beta / (1 - z^-1)) / (1 - z^-1), and the -3 dB frequency and the largest gain of L / (1 + L) are read from the fit. A channel that does not hold lock for the step takes both figures from the linear loop instead, with alpha and beta from the measured fine gain at 2 N2 f_ref, the TDC step and the logic's gains, and the output says which channel did. The worst channel is the one whose bandwidth lies nearest a limit of 3.5 and 6.5 MHz, and the largest peaking. linear_loop_settles is 0 when such a linear loop does not settle. |
| lock_us | cold starts over N2 = 10 to 16, 32 start phases of the ring, the ILFD and the divider (the last also sets where the divider restarts after sync), and map_offset from MAP_OFFSET_RESET - 2 to MAP_OFFSET_RESET + 2, 1,120 starts in all. Time from the release of rst_n to the rise of the lock flag, counted only when the flag then holds 100 cycles. A start that does not hold lock in 20,000 cycles counts as 80 us, so the row fails, and cold_start_failures gives their number. |
| retry_lock_us | the same cold starts at 8 start phases ((k + 0.5) / 8), 280 in all, each run first as it is and then again with one fault of the surroundings: the ILFD divides by 3 from the low end of its divide-by-2 range to 1.5 times its high end, from the relock whose check ended the search in the first run until the logic's status register counts a retry. Where 1.5 times the channel lies within the DCO's range the relock locks in divide-by-3 and the band check calls it false, and above that it is abandoned. Time as for lock_us, and the output gives the worst start of each channel with the faulted relocks, the locks called false, the retries and the state it ended in. retry_failures counts the starts that never held lock and retry_unforced those in which the fault made no retry, which leaves the figure untested. |
| false_lock_distance_bands | the band that holds 7.5 GHz less the band that holds 5.0 GHz, each as band + (fine - 128) / W. The report says whether the code kept on the 5.0 GHz channel divides 7.5 GHz by 3. |
| drift_lost_lock | after a lock at N2 = 16 the ring drifts over 500 us by 3 bands, or by as many as the DCO has on that side less half a band, down and then up in a second run. 1 when the lock flag falls in either, or when no lock is held before the drift. The case fails when no band step happens or when less than one band of room is left. |
| model_cpu_s_per_us | the model's CPU time a simulated microsecond, measured over every cycle that the bench simulates. The bench states no transistor cost. The loop bench measures the ratio on its own runs (`speed_ratio` there). |

Every run uses the logic with its own reset values, read back from hcg_ctrl after reset and printed: MAP_OFFSET_RESET, KP_AT_16, KI_AT_16, FD_GAIN_AT_16 and BAND_GAIN_AT_16. Only the cold starts write map_offset. The output also gives the map_offset that would centre the ILFD codes on the measured bands and the FD and band gains that the measured fine gain implies, as design aids. The bench exits non-zero only when a block measurement or a simulation cannot be made, and a loop that does not lock is reported through its figures.

Gains are stated at N2 = 16 in fine codes per TDC step times 2^8, and the logic scales them as 1/N2. The loop gain per reference cycle is alpha = Kp K_fine / (Delta f f_ref), and damping is alpha / (2 sqrt(beta)).

## Results

The model bench with the TDC dithered through the DTC, run by `signoff sim signoff/henclockgen.toml model --corner <corner>` at commit b29d319 (the logic of commit 0163f67 and the DTC of commit 90b9e52), one corner at a time. The logic ran at its reset values (KP_AT_16 179, KI_AT_16 4, MAP_OFFSET_RESET -1, DITHER_STEP 13, RATIO_RESET 5299):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | at most 1.2 (stretch 1.0), and 5.0 | 0.752 | 0.920 | 0.676 |
| tone_dbc (bound, no tone found) | at most -50 (stretch -60) | -59.86 | -57.50 | -58.93 |
| bw_mhz (worst of N2 = 10, 13, 16) | 3.5 to 6.5 | 5.47 | 4.61 | 6.44 |
| peaking_db | at most 2 | 1.37 | 1.58 | 1.16 |
| lock_us | at most 30 | 17.7 | 20.0 | 16.1 |
| cold_start_failures (of 1,120) | | 0 | 0 | 0 |
| retry_lock_us | | 23.7 | 25.2 | 22.3 |
| false_lock_distance_bands | | 14.1 | 12.9 | 14.1 |
| drift_lost_lock | 0 | 0 | 0 | 0 |
| jitter_undithered_ps | | 1.640 | 2.042 | 1.378 |
| tone_undithered_dbc | | -25.98 | -25.49 | -27.34 |
| DTC LSB, range (ps) | | 0.490, 501.5 | 0.533, 545.0 | 0.490, 501.1 |
| DTC noise at full code (fs rms) | | 88.1 | 137.5 | 62.2 |
| r at the end of the jitter run, true r | | 0.0780, 0.0777 | 0.0633, 0.0661 | 0.0897, 0.0912 |
| cpu_s | at most 840 | 624 | 649 | 640 |

Every row of the model bench is met at every corner, and so is the stretch of jitter_ps. tone_dbc misses its stretch at every corner (notes on the jitter split, Dithered TDC). The dithered TDC is linear, so the fitted bandwidth is 0.15 to 0.5 MHz higher than with the limit cycle (5.27, 4.10 and 6.29 MHz in the runs of Attempt 1 below) and the peaking 0.2 to 0.35 dB higher (1.14, 1.25 and 0.88 dB). At ff the bandwidth lies only 0.06 MHz inside its limit, and on the DTC of commit 8d43b8b the same logic gave 6.545 MHz, past it (notes on the learned ratio on the measured DTC).

### Before the dither

Model bench (`make run-bench COMMAND=build/model/bench CORNER=...`), with the block figures that the bench measured at each corner and recorded in its run folder. The model was rerun on those figures by `build/model/model` with the logic at its own reset values (KP_AT_16 179, KI_AT_16 4, MAP_OFFSET_RESET -1, FD_GAIN_AT_16 37, BAND_GAIN_AT_16 53) and the sequencer's lock timeout at 1,024 cycles. Jitter is an estimate from the impulse sensitivity function and .noise.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps | at most 5.0 | 1.74 | 2.21 | 1.42 |
| bw_mhz (worst of N2 = 10, 13, 16) | 3.5 to 6.5 | 5.31 | 4.20 | 6.37 |
| peaking_db | at most 2 | 0.92 | 1.05 | 0.93 |
| lock_us | at most 30 | 20.8 | 22.4 | 22.7 |
| cold_start_failures (of 1,120) | | 0 | 0 | 0 |
| false_lock_distance_bands | | 14.1 | 12.9 | 14.1 |
| drift_lost_lock | 0 | 0 | 0 | 0 |
| model_cpu_s_per_us (47,000 s over the speed_ratio these runs printed against a stated 47 ms a time point) | | 6.6e-4 | 6.9e-4 | 6.8e-4 |

The whole model bench was then run once at tt with these constants (`make run-bench COMMAND=build/model/bench CORNER=tt RUN=/tmp/hcg/tune/model-tt`, new block measurements). It printed bw_mhz = 5.32 (5.20, 5.29 and 5.32 MHz at N2 = 10, 13 and 16, all from the fitted step response), peaking_db = 0.94, jitter_ps = 1.70, lock_us = 20.8 with cold_start_failures = 0, false_lock_distance_bands = 14.1, drift_lost_lock = 0 and speed_ratio = 5.2e7 (against the stated transistor cost, so 9.0e-4 s of model CPU a microsecond), and exited with status 0. Its blocks put 8.0 GHz at band 24, fine 160, with K_fine 1.70 MHz a code, W 180 and a TDC step of 6.27 ps, and gave a centring map_offset of -1 and FD_GAIN_AT_16 37.4 and BAND_GAIN_AT_16 53.2, against the logic's 37 and 53.

Every bandwidth, peaking and jitter figure above comes from the fitted time-domain step response or the time-domain jitter run, because every channel held lock. The bandwidth at ff (6.37 MHz at N2 = 16) lies 0.13 MHz inside the specification's limit. At tt the DCO's band 24 holds 8.0 GHz at fine 159, with K_fine 1.70 MHz a code, W 180 and L(1 MHz) -89.8 dBc/Hz (flicker corner 1.42 MHz). The TDC step is 6.27 ps. The jitter of 1.74 ps splits, by the linear model on the fitted loop, into DCO thermal 0.41, DCO flicker 0.30, fine-code quantisation 0.23, TDC quantisation 0.45, reference 0.05 and dividers with TDC 0.01 ps, and a run with no random source gives 1.51 ps, so the deterministic jitter of the TDC's dead band still sets most of it. The earlier gains (330 and 7) gave 10.42, 7.99 and 12.77 MHz on the same records, so the bandwidth row failed at every corner with them.

The model simulates a microsecond in about 0.7 ms of CPU in this bench. The loop bench measures both sides on its own runs: at ff (commit e434d52) the ten-cycle transistor run took 14,680 s of CPU a simulated microsecond (20.4 ms a time point) and the model's step response 0.25 ms, a speed_ratio of 5.9e7 (notes on the loop bench's cost).

## Bench time

The DTC's curve and noise are measured by the DTC bench's own code with the stem `model_dtc`. They start once the DCO and the ILFD have ended, so the bench holds at most four cores, and they run beside the TDC and the edge noise. In the runs of the results above the DTC's part took 96, 118 and 134 s of wall time at tt, ss and ff, the whole bench 624, 649 and 640 s of CPU, and the model 12.1, 12.3 and 8.8 s, on a machine loaded with other benches. The budget is 14 core-minutes (840 s) a corner.

The bench makes every block measurement itself. The DCO, the ILFD and the TDC share nothing, so their measurements run side by side, and the DCO's own decks run two at a time. The plan's budget is 10 core-minutes a corner, and the fine-unit fault reruns the whole bench at every corner. The table below is from the bench before the measurements ran side by side.

| part | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| DCO: band table, fine table, noise | 376 | 333 | 346 |
| ILFD: free-running, lock ranges, divide-by-3 scan | 198 | 262 | 210 |
| TDC and lock window (4 reruns at half the step at tt) | 627 | 322 | 360 |
| model | 5 | 6 | 5 |
| whole bench, wall time | 1,206 | 923 | 921 |
| whole bench, CPU | 1,364 | 1,179 | 1,171 |

The run at tt with the logic's new constants took 335 s for the DCO, 233 s for the ILFD, 344 s for the TDC and lock window and 24 s for the model (1,120 cold starts), 935 s of wall time and 1,158 s of CPU in all.

With the cheaper DCO and ILFD measurements (notes on the DCO and ILFD benches), two runs at tt through `make run-bench` gave the same figures (bw_mhz 5.13, peaking_db 1.08, jitter_ps 1.73, lock_us 17.68, no failed cold start, drift_lost_lock 0):

| run at tt | DCO (s) | ILFD (s) | TDC and lock window (s) | wall time | CPU |
|---|---|---|---|---|---|
| measurements one after another | 197 | 211 | 313 | 12 min 8 s | 14 min 57 s |
| measurements side by side | 155 | 184 | 306 | 5 min 13 s | 13 min 6 s |

The CPU time of a deck moves with the other work on the machine (below), so these figures compare only roughly with the ones that follow.

### Cost by part

The CPU time of every ngspice run was taken with `/usr/bin/time`, through a wrapper placed ahead of ngspice on the search path for these runs only, and the rest of `cpu_s` is the bench's own process: the model and the reading of the waveforms. The runs below were made with `make run-bench COMMAND=build/model/bench CORNER=<corner> RUN=/tmp/hcg/model/<run>` at commit 220b326, the fault on a copy of that commit with `tests/faults/fine-unit.patch` applied. Times are CPU seconds.

| part | tt | ss | fine-unit fault, tt |
|---|---|---|---|
| DCO: end codes | 5.6 | 2.8 | 3.8 |
| DCO: band table, two decks | 111.0 | 79.3 | 110.1 (7 windows run again) |
| DCO: fine table, two decks | 29.6 | 28.9 | 36.3 |
| DCO: charge kicks, two transients | 31.2 | 34.5 | 39.5 |
| DCO: .noise at 36 bias points, two decks | 3.4 | 4.7 | 5.0 |
| ILFD: free-running | 21.7 | 11.2 | 12.5 |
| ILFD: lock ranges, three rounds | 71.5 | 84.8 | 59.5 |
| ILFD: divide-by-3 scan | 22.1 | 22.6 | 29.4 |
| ILFD: five bias runs | 0.5 | 0.4 | 0.4 |
| TDC: coarse staircase, 16 samples | 77.0 | 47.1 | 78.6 |
| TDC: fine samples, 24 | 70.3 | 112.7 | 86.5 |
| ngspice in all | 443.9 | 429.1 | 461.7 |
| the bench's own process | 4.5 | 7.5 | 116.4 |
| cpu_s | 448.4 | 436.6 | 578.0 |

The model's own CPU by part was measured by a small program that calls the model's runs on the block records of the same runs (`blocks.txt` in each run folder), before and after the change below:

| part | tt, before | tt, after | ss, before | ss, after | fault, before | fault, after |
|---|---|---|---|---|---|---|
| bandwidth: 3 channels of 8 step runs | 0.21 | 0.07 | 0.23 | 0.07 | 0.72 | 0.04 |
| jitter: two runs of 2^18 cycles after lock | 0.80 | 0.40 | 0.72 | 0.43 | 0.44 | 0.16 |
| 1,120 cold starts | 4.83 | 1.61 | 4.76 | 1.88 | 161.6 | 11.2 |
| drift: two runs of 125,000 cycles | 0.13 | 0.10 | 0.19 | 0.10 | 0.50 | 0.02 |

Note that the same decks cost more or less CPU with the other work on the machine. The run at tt after the change simulated exactly the decks of the run before (every waveform file had the same number of time points and the block record was identical), yet ngspice took 568.3 s against 443.9 s, with other runs on the machine in both. Single decks moved by up to 73 % (the TDC's fine samples 70.3 s and 120.1 s, the DCO's reference transient 15.4 s and 26.6 s), so a bench's `cpu_s` holds to about 30 % only. A sign-off run keeps every core busy as well.

### Attempt 1: the model's lock detection and fine table

Each cycle of a run to lock rescanned every lock flag of the run so far, so a start cost the square of its length, and a start that never locks (20,000 cycles) cost about 0.15 s. With the fine-unit fault 1,030 of the 1,120 cold starts never lock. The fine table was also searched code by code for every cycle. The flag's run is now counted as the cycles come, and the table is searched by bisection (commit 9f3a343). Rerun on the records of the runs above, the model printed every line as before at tt, ss and with the fault, and so did `--plot-data` at tt. The whole bench was run again from a copy of commit 9f3a343 (same command, runs `a1-tt`, `a1-ss`, `a1-ff` and, with the patch, `a1-fault-tt`):

| figure | tt | ss | ff | fine-unit fault, tt |
|---|---|---|---|---|
| bw_mhz | 5.26966 | 4.10406 | 6.29255 | 43.0668 (linear loop) |
| peaking_db | 1.13799 | 1.24769 | 0.876587 | 1.67874 |
| jitter_ps | 1.74124 | 2.20292 | 1.44242 | 1.84024 (linear loop) |
| lock_us | 17.664 | 19.924 | 18.82 | 80 |
| cold_start_failures | 0 | 0 | 0 | 1,030 |
| false_lock_distance_bands | 14.1047 | 12.9468 | 14.1213 | 14.059 |
| drift_lost_lock | 0 | 0 | 0 | 1 |
| ngspice CPU (s) | 568.3 | 451.3 | 571.8 | 594.4 |
| the bench's own process (s) | 4.1 | 4.2 | 5.0 | 13.6 |
| cpu_s | 572.4 | 455.5 | 576.8 | 608.0 |

At tt, ss and with the fault every figure is the one the run before the change printed, on an identical block record. ff was not run before the change, and its figures match those of the clean-clone sign-off run of commit 7a04479 (6.29 MHz, 0.88 dB, 1.44 ps, 18.8 us). The fault still fails bandwidth_high (43.1 MHz against 6.5). Outside ngspice the fault's run at tt now takes 13.6 s of CPU instead of 116.4 s, and the healthy bench 4 to 5 s instead of 4.5 to 7.5 s.

### Attempt 2: a shorter divide-by-3 scan

The scan holds each of its 17 inputs for 4 ns and judges the last 2 ns. A program outside the bench ran the scan alone at tt for code 5 with its own steps, and the same scan with steps of 4 and of 6 output cycles (half of each for settling), a third and a half of the time. The shorter steps changed the verdicts. With 4 cycles the step at 8.41 GHz was judged a divide by 3 (phase spread 0.029 over its two checked cycles, against the tolerance of 0.03), and with 6 cycles the step at 7.50 GHz was not (phase spread 0.051). The range read 7.495 to 8.413 GHz and 7.648 to 8.260 GHz against 7.495 to 8.260 GHz, so the scan keeps its 4 ns steps. The three decks took 44.2, 13.8 and 19.8 s of CPU on a busy machine.

### Where the cost lies

Every run of the healthy bench after the change stayed under 10 core-minutes (455 to 577 s at tt, ss and ff), with the decks at 99 % of it. The fault's run took 608 s, 594 s of it in decks that had cost 462 s in the run before the change. The largest parts are the TDC's two decks (a third or more), the DCO's band table and the ILFD's lock ranges. Because the decks' CPU grows by up to a third on a busy machine, the bench and its fault can pass 10 core-minutes inside a full sign-off run. Further savings lie in the shared block measurements, which the DCO, ILFD and loop benches use as well.

## Planted fault

`tests/faults/fine-unit.patch` builds the fine bank from a unit of twelve fins instead of three. On a copy of the project with the patch applied, the model bench at tt measured K_fine 6.8 MHz a code and W 45. With the logic's gains of that time (330 and 7) the loop rang at N2 = 10 (59 MHz, 7.6 dB fitted) and did not hold lock at N2 = 13 and 16, and the bench exited with status 1 after 1,368 s without printing bw_mhz, which sign-off counts as a fault not caught.

The model was rerun by `build/model/model` on the block figures that run recorded, with the logic at its present defaults. No channel held lock for the step, so bw_mhz = 43.9 and peaking_db = 1.85 came from the linear loop (alpha 0.43 at N2 = 16, a loop that settles), 853 of 1,120 cold starts never held lock (lock_us = 80, cold_start_failures = 853), drift_lost_lock = 1, and the model exited with status 0. bandwidth_high therefore fails with the fault, and so do the lock time and drift rows. The whole model bench was then run on a new copy with the patch applied (`make run-bench COMMAND=build/model/bench CORNER=tt RUN=/tmp/hcg/tune/fault-tt`, new block measurements). It printed the same figures (bw_mhz = 43.9, peaking_db = 1.85, jitter_ps = 1.88 from the linear loop, lock_us = 80 with 853 failed starts, drift_lost_lock = 1) and exited with status 0 after 1,741 s of wall time (1,986 s of CPU, 335 s of it in the model).

On a copy of commit 9f3a343 with the patch applied, the bench at tt (`make run-bench COMMAND=build/model/bench CORNER=tt RUN=/tmp/hcg/model/a1-fault-tt`) measured K_fine 6.81 MHz a code and W 44.9, printed bw_mhz = 43.0668 and peaking_db = 1.679 from the linear loop, jitter_ps = 1.840 from the linear loop, lock_us = 80 with 1,030 failed starts and drift_lost_lock = 1, and exited with status 0 after 608 s of CPU, 13.6 s of it outside ngspice (Bench time).

## Phase-step response for the loop bench

The step response takes the DTC's centre code from a fresh instance of the built logic, and `model::one_band_blocks` takes the DTC's curve and noise as two optional arguments. Given no curve, the DTC is a straight line whose LSB is the logic's reset ratio times the TDC step, which the subtraction cancels exactly.

`model::phase_step_response(blocks, presets, cycles, step, folder, root)` (model/model.hpp) returns the divided clock's error against the set point (reference edge less divided edge less set point, in seconds, negative while div is late) at each of `cycles` reference edges. It builds `hcg_ctrl` with TRACK_AT_RESET, N2_RESET, BAND_PRESET, FINE_PRESET, ILFD_PRESET, KP_AT_16 and KI_AT_16 from `presets` in `folder` from the sources under `root`, and loads it as a library. The first edge is the first whose TDC sample the filter reads, and div is placed `step` late there by a placement pass, as the ten-cycle transistor run does. `model::one_band_blocks` makes the block figures of such a run from the preset band's fine table, W and the TDC and lock window figures. A program that calls them links `build/model/libmodel.a`, `build/model/verilated/libVhcg_ctrl.a`, `build/model/verilated/libverilated.a`, `-ldl` and `-pthread`, and needs Verilator at run time. The build takes about 20 s.

## Programs

| command | what it does |
|---|---|
| `make model` | builds `hcg_ctrl` through Verilator and `build/model/model` |
| `build/model/model FILE` | the model on a block file (for example `tests/cases/model/first_cut_tt.txt`) |
| `build/model/model --gains FILE` | KP_AT_16 and KI_AT_16 for 5 MHz and damping 1.1 at N2 = 16 |
| `make model-bench` | builds `build/model/bench`, the sign-off command bench |
| `make model-test` | the tests of the model's measurements |
