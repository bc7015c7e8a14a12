# Loop model

The loop model is an event-driven C++ simulator of the whole PLL that steps once a reference cycle. It runs `hcg_ctrl` itself through Verilator's C++ interface, so the sequencer, the frequency detector, the SAR, the PI filter with its dither and band stepping, and the lock detector are the RTL. The analog blocks are behavioural and take their tables, gains and noise from the block benches at the same corner. The model bench (`build/model/bench`, from `model/bench.cpp`) measures the blocks through the shared bench library and then runs the model, so every figure it prints comes from the model on blocks simulated at that corner.

## Blocks

Between two reference edges the codes that the logic registered on the first edge hold, so every phase advances linearly and no edge needs a time step of its own.

| block | behaviour | figures it takes |
|---|---|---|
| DCO | frequency of (band, fine) from the band table and the fine table. The period of each band moves with the fine code as the measured table's period does at its own band, so the fine table's DNL is carried to every band. Stopped while dco_en is low. | every band at fine 0 and 255, all 256 fine codes at the band that holds 8.0 GHz, W, L(f) at that band |
| ILFD | divides by 2 while the DCO lies in the code's lock range, by 3 inside its divide-by-3 range, and otherwise runs at the code's free-running frequency, as it does while the DCO is stopped. Pulling outside the lock range is not modelled. | free-running frequency and divide-by-2 range of each code, divide-by-3 range of the code kept on the 5.0 GHz channel |
| divider | counts ILFD cycles by N2 = n + 1. divq_i leads divq_q by one divided cycle (a quarter of their period). sync holds the counter, and it restarts from the run's start phase on the reference edge that releases it. | none |
| TDC | tap j holds div as it was (set point + (j - 7.5) step) before the reference edge, so eight ones read zero at the set point, and the clipped patterns (all ones, all zeros, the falling edge) come out of div's own waveform | set point, step |
| lock window | in1 while the nearest divided edge lies within dT of the window centre, in2 within 2dT | centre, dT, 2dT |
| duty detector | the comparator reads the DCC code against mid range, inverted by det_chop, so the DCC search runs but does not act on the loop | none |

## Noise

Every source is a seeded sequence, one sample a reference cycle, made by shaping white Gaussian noise in frequency to the source's one-sided density.

| source | density | enters at |
|---|---|---|
| DCO, thermal and flicker | L(f) = L(1 MHz) (1 MHz / f)^2 (1 + f_c / f), scaled by the carrier squared from the measured carrier | the DCO's phase |
| reference | -140 dBc/Hz at 10 kHz falling to -155 dBc/Hz at 1 MHz, flat above | the reference edges |
| dividers and TDC | white, rms edge jitter per sample | the TDC's sampling instant |
| fine-code and TDC quantisation | from the logic itself (the dither and the reading) | |

The DCO's noise is the DCO bench's estimate from the impulse sensitivity function (charge kicks in one transient) and .noise at bias points of the cycle, so the integrated jitter is an estimate on the same grounds. No bench measures the noise of the dividers and the TDC. The model bench takes it as that of 20 ring stages in a row (the ILFD stage, the counter, the div buffers, up to eight taps and the sampler), each with the DCO's own jitter per stage delay, sqrt(c / (6 f0)) with c = L(f) f^2 / f0^2.

## Measurements

| figure | how it is made |
|---|---|
| jitter_ps | a cold start to lock at N2 = 16 with every source on, 1,500 cycles of settling, then 2^18 reference cycles of the DCO's time error at the reference edges. Welch spectrum with Hann windows of 2^16 samples, half overlapped, integrated from 10 kHz to 125 MHz. When N2 = 16 does not hold lock, the breakdown's sum of squares on the linear loop with the logic's gains, which leaves out the deterministic jitter of the logic, and the output says so. |
| breakdown | the linear loop fitted below, with each random source through its transfer (the DCO's through 1 - H, the reference's, the edge jitter's and the TDC's Delta^2/12 through H, the dithered fine code as white timing noise of g / sqrt(12) through 1 - H). A run with no random source gives the deterministic jitter of the quantisation in the logic. |
| bw_mhz, peaking_db | at N2 = 10, 13 and 16: a cold start, 1,500 cycles of settling, then every reference edge after the next one moved 30 ps early, so div reads 30 ps late. The mean of 8 runs from different start phases is fitted by least squares with L(z) = z^-2 (alpha + beta / (1 - z^-1)) / (1 - z^-1), and the -3 dB frequency and the largest gain of L / (1 + L) are read from the fit. A channel that does not hold lock for the step takes both figures from the linear loop instead, with alpha and beta from the measured fine gain at 2 N2 f_ref, the TDC step and the logic's gains, and the output says which channel did. The worst channel is the one whose bandwidth lies nearest a limit of 3.5 and 6.5 MHz, and the largest peaking. linear_loop_settles is 0 when such a linear loop does not settle. |
| lock_us | cold starts over N2 = 10 to 16, 32 start phases of the ring, the ILFD and the divider (the last also sets where the divider restarts after sync), and map_offset from MAP_OFFSET_RESET - 2 to MAP_OFFSET_RESET + 2, 1,120 starts in all. Time from the release of rst_n to the rise of the lock flag, counted only when the flag then holds 100 cycles. A start that does not hold lock in 20,000 cycles counts as 80 us, so the row fails, and cold_start_failures gives their number. |
| false_lock_distance_bands | the band that holds 7.5 GHz less the band that holds 5.0 GHz, each as band + (fine - 128) / W. The report says whether the code kept on the 5.0 GHz channel divides 7.5 GHz by 3. |
| drift_lost_lock | after a lock at N2 = 16 the ring drifts over 500 us by 3 bands, or by as many as the DCO has on that side less half a band, down and then up in a second run. 1 when the lock flag falls in either, or when no lock is held before the drift. The case fails when no band step happens or when less than one band of room is left. |
| speed_ratio | the transistor deck's cost of a simulated microsecond (about 47 ms of CPU a time point at about 1 ps steps, so 47,000 s) over the model's CPU time a simulated microsecond, measured over every cycle that the bench simulates. |

Every run uses the logic with its own reset values, read back from hcg_ctrl after reset and printed: MAP_OFFSET_RESET, KP_AT_16, KI_AT_16, FD_GAIN_AT_16 and BAND_GAIN_AT_16. Only the cold starts write map_offset. The output also gives the map_offset that would centre the ILFD codes on the measured bands and the FD and band gains that the measured fine gain implies, as design aids. The bench exits non-zero only when a block measurement or a simulation cannot be made, and a loop that does not lock is reported through its figures.

Gains are stated at N2 = 16 in fine codes per TDC step times 2^8, and the logic scales them as 1/N2. The loop gain per reference cycle is alpha = Kp K_fine / (Delta f f_ref), and damping is alpha / (2 sqrt(beta)).

## Results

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
| speed_ratio | | 7.1e7 | 6.8e7 | 6.9e7 |

The whole model bench was then run once at tt with these constants (`make run-bench COMMAND=build/model/bench CORNER=tt RUN=/tmp/hcg/tune/model-tt`, new block measurements). It printed bw_mhz = 5.32 (5.20, 5.29 and 5.32 MHz at N2 = 10, 13 and 16, all from the fitted step response), peaking_db = 0.94, jitter_ps = 1.70, lock_us = 20.8 with cold_start_failures = 0, false_lock_distance_bands = 14.1, drift_lost_lock = 0 and speed_ratio = 5.2e7, and exited with status 0. Its blocks put 8.0 GHz at band 24, fine 160, with K_fine 1.70 MHz a code, W 180 and a TDC step of 6.27 ps, and gave a centring map_offset of -1 and FD_GAIN_AT_16 37.4 and BAND_GAIN_AT_16 53.2, against the logic's 37 and 53.

Every bandwidth, peaking and jitter figure above comes from the fitted time-domain step response or the time-domain jitter run, because every channel held lock. The bandwidth at ff (6.37 MHz at N2 = 16) lies 0.13 MHz inside the specification's limit. At tt the DCO's band 24 holds 8.0 GHz at fine 159, with K_fine 1.70 MHz a code, W 180 and L(1 MHz) -89.8 dBc/Hz (flicker corner 1.42 MHz). The TDC step is 6.27 ps. The jitter of 1.74 ps splits, by the linear model on the fitted loop, into DCO thermal 0.41, DCO flicker 0.30, fine-code quantisation 0.23, TDC quantisation 0.45, reference 0.05 and dividers with TDC 0.01 ps, and a run with no random source gives 1.51 ps, so the deterministic jitter of the TDC's dead band still sets most of it. The earlier gains (330 and 7) gave 10.42, 7.99 and 12.77 MHz on the same records, so the bandwidth row failed at every corner with them.

The model simulates a microsecond in about 0.5 ms of CPU, against 47,000 s for the transistor deck at 47 ms a time point and 10^6 points, a ratio of about 10^8.

## Bench time

The bench makes every block measurement itself. The DCO, the ILFD and the TDC share nothing, so their measurements run side by side, and the DCO's own decks run two at a time. The budget is 6 core-minutes a corner. The table below is from the bench before the measurements ran side by side.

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

The bench is still about twice its CPU budget, most of it in the TDC staircases and the DCO's decks.

## Planted fault

`tests/faults/fine-unit.patch` builds the fine bank from a unit of twelve fins instead of three. On a copy of the project with the patch applied, the model bench at tt measured K_fine 6.8 MHz a code and W 45. With the logic's gains of that time (330 and 7) the loop rang at N2 = 10 (59 MHz, 7.6 dB fitted) and did not hold lock at N2 = 13 and 16, and the bench exited with status 1 after 1,368 s without printing bw_mhz, which sign-off counts as a fault not caught.

The model was rerun by `build/model/model` on the block figures that run recorded, with the logic at its present defaults. No channel held lock for the step, so bw_mhz = 43.9 and peaking_db = 1.85 came from the linear loop (alpha 0.43 at N2 = 16, a loop that settles), 853 of 1,120 cold starts never held lock (lock_us = 80, cold_start_failures = 853), drift_lost_lock = 1, and the model exited with status 0. bandwidth_high therefore fails with the fault, and so do the lock time and drift rows. The whole model bench was then run on a new copy with the patch applied (`make run-bench COMMAND=build/model/bench CORNER=tt RUN=/tmp/hcg/tune/fault-tt`, new block measurements). It printed the same figures (bw_mhz = 43.9, peaking_db = 1.85, jitter_ps = 1.88 from the linear loop, lock_us = 80 with 853 failed starts, drift_lost_lock = 1) and exited with status 0 after 1,741 s of wall time (1,986 s of CPU, 335 s of it in the model).

## Phase-step response for the loop bench

`model::phase_step_response(blocks, presets, cycles, step, folder, root)` (model/model.hpp) returns the divided clock's error against the set point (reference edge less divided edge less set point, in seconds, negative while div is late) at each of `cycles` reference edges. It builds `hcg_ctrl` with TRACK_AT_RESET, N2_RESET, BAND_PRESET, FINE_PRESET, ILFD_PRESET, KP_AT_16 and KI_AT_16 from `presets` in `folder` from the sources under `root`, and loads it as a library. The first edge is the first whose TDC sample the filter reads, and div is placed `step` late there by a placement pass, as the ten-cycle transistor run does. `model::one_band_blocks` makes the block figures of such a run from the preset band's fine table, W and the TDC and lock window figures. A program that calls them links `build/model/libmodel.a`, `build/model/verilated/libVhcg_ctrl.a`, `build/model/verilated/libverilated.a`, `-ldl` and `-pthread`, and needs Verilator at run time. The build takes about 20 s.

## Programs

| command | what it does |
|---|---|
| `make model` | builds `hcg_ctrl` through Verilator and `build/model/model` |
| `build/model/model FILE` | the model on a block file (for example `tests/cases/model/first_cut_tt.txt`) |
| `build/model/model --gains FILE` | KP_AT_16 and KI_AT_16 for 5 MHz and damping 1.1 at N2 = 16 |
| `make model-bench` | builds `build/model/bench`, the sign-off command bench |
| `make model-test` | the tests of the model's measurements |
