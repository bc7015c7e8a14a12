# Datasheet plots

`make plots RUNS=<folder>` draws the datasheet's PNGs in `doc/img` from a folder of runs laid out as signoff's spec folder (`<bench>/<corner>/`). The default folder is `build/signoff/henclockgen/spec`. `make plots-fresh` first makes the runs through `make bench-job` into `build/plots/runs` and then draws from there. The plots program (`meas/plots.cpp`) reads and checks every input before it draws, so a missing file, a run without its closing figures or a bench that exited with an error stops it without a plot.

| image | read from | source |
|---|---|---|
| `dco-tuning-<corner>.png` | the dco bench's `# band B fine F` lines: the band table before `f_min_ghz`, the fine codes of the 8.0 GHz band before `band_8ghz` | schematic |
| `phase-noise-<corner>.png` | `noise.txt`, `periodogram.txt` and `limit_cycle.txt` of `build/model/model --plot-data` on the model bench's `blocks.txt`, and `jitter_ps` and the linear split of the same bench | loop model |
| `lock-model-tt.png` | `cold_start.txt` of the same rerun: one cold start at N2 = 16 from MAP_OFFSET_RESET and start phase 0 | loop model |
| `lock-loop-tt.png` | the loop bench's `settle.txt` and its `# transistor cycle` and `# step response cycle` lines | settling run and whole transistor deck |

## Model rerun on the block records

The noise split and the cold start come from the model rerun on `blocks.txt`, because the model bench writes neither. The split of the rerun is compared with the bench's own `#   <source>: X ps` lines, and the plot is refused when one differs in the third decimal. At tt, ss and ff of the clean-clone sign-off run of commit 3109bb2 every source agreed.

The rerun is not exactly the bench's run, because `blocks.txt` holds ten significant digits and the Verilated loop's quantisation follows the last of them. On the tt record the rerun gave 1.739 ps in the time-domain jitter run against the bench's 1.725 ps, and 5.090 MHz against 5.092 MHz at N2 = 10. The linear split does not move. The noise plot therefore quotes the bench's `jitter_ps` beside the rerun's time-domain runs, and the cold start is labelled as the rerun.

## Phase-noise plot

Beside the linear densities (the DTC's noise among them) the plot draws two periodograms of time-domain runs with no random source. `periodogram.txt` is the dithered run, the record whose jitter is `jitter_none_ps` and whose largest tone is `tone_dbc`, and `limit_cycle.txt` is the same run with the dither off, whose largest tone is `tone_undithered_dbc`. Each is one 2^18-point FFT with a Blackman-Harris window (954 Hz bins), converted to L(f) at 8.0 GHz, of which the file keeps the largest bin of each of 400 log-spaced groups from 10 kHz to 125 MHz, so tones keep their height. A table in the corner gives, from `noise.txt`, the runs with no random source, with each source alone (the DTC's noise included) and with all, the two runs with the dither off, and the largest tone of each noiseless run. A tone line reads "below" when no tone stands above the floor and the level is the bound of `tone_dbc`. The plots program refuses a `noise.txt` without one of those runs or either tone line, and a missing or unparsed periodogram file.

The jagged periodogram made a pngcairo image of about 108 kB. The noise plot is drawn with gnuplot's palette `png` terminal and its built-in font instead, for 41 to 47 kB, where the other plots keep pngcairo.

## Settling run

The loop bench prints the settling run's phase error every eighth reference cycle. The plots program measures every cycle from `settle.txt` with the bench's method (reference edge less nearest div edge, less the TDC set point) and aligns the edges on the printed cycles. Every printed cycle must agree within 0.05 ps. On the tt run of the same sign-off run they all did.

## Runs

The densities come from `noise_sources` in the model, which `jitter_breakdown` integrates for the printed split, so the plot shows the same densities that the figures integrate. After that change the model bench ran once at tt through `make run-bench` (304 s of wall time, 858 s of CPU). Every line it printed was the same as in the sign-off run but the stage times and `speed_ratio`, and its `blocks.txt` was identical. `make test` passed.

`make plot-runs PLOT_JOBS=1 PLOT_RUN_JOBS="model:tt dco:tt loop:tt"` then made the tt runs through the project's runner on the shared machine, beside other work:

| bench | corner | wall (s) | CPU (s) |
|---|---|---|---|
| model | tt | 404 | 1,091 |
| dco | tt | 283 | 540 |
| loop | tt | 2,276 | 4,137 |

Their printed lines matched the sign-off run but the times and the dco bench's noise figures, which moved in the seventh digit (`l1mhz_dbc` -89.8242278 against -89.8242335). The four tt plots drawn from them were byte for byte those drawn from the sign-off folder. The ss and ff runs of `plot-runs` were not made here. `make plots` on the sign-off folder takes about 6 s.

The phase-noise images of the dithered loop in `doc/img` (tt, ss and ff) and `lock-model-tt.png` were drawn by `make plots RUNS=<folder> PLOT_DCO_CORNERS= PLOT_LOOP_CORNERS= PLOT_COLD_START_CORNERS=tt PLOT_NOISE_CORNERS=tt,ss,ff` at commit b29d319 (about 6 s), where the folder held `model/<corner>` of the model bench runs `signoff sim signoff/henclockgen.toml model --corner <corner>` at the same commit. The rerun's linear split matched the bench's lines at every corner. The rerun's time-domain runs moved by up to 0.005 ps against the bench's with the dither and 0.008 ps without it. The bound of the dithered run's tone moved by up to 1.2 dB (-56.35 dBc at 1.21 MHz against -57.50 dBc at 1.69 MHz at ss) and the undithered tone at ss by 1.5 dB (-24.00 against -25.49 dBc at 97 kHz), because the bound follows the floor's largest peak and the limit cycle follows the last digits of the record. The DCO and loop images were not redrawn.

Before the dither, the phase-noise images were drawn by `make plots RUNS=<folder> PLOT_DCO_CORNERS= PLOT_COLD_START_CORNERS= PLOT_LOOP_CORNERS=` at commit 975256b (3.9 s), where the folder held `model/<corner>/blocks.txt` and `model/<corner>/command.log` of the clean-clone sign-off run of commit d08a461 at tt, ss and ff. The rerun's linear split matched the bench's lines at every corner. The other images were not redrawn.
