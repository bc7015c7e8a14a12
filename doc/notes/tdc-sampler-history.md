# TDC and lock window: thresholds that depend on the previous decision

## Cause

The strongarm samplers of the TDC (`tdc_sa`) and of the lock window (`ld_window_sa`) did not flip at one fixed offset. After a decision of 1 a threshold lay about 5 ps lower than after a decision of 0, so each sampler favoured its previous decision. The set-keeper latch caused it, since inverters between the latch and om and op remove the shift. The two set devices had their gates on om and op and their drains on q and qb, so the state that the previous decision left in the latch set how each of om and op was loaded while both fell at the start of an evaluation.

`tb/tdc_sampler_history_tt.sp` shows it on one sampler (`make sim DECK=tb/tdc_sampler_history_tt.sp RUN=/tmp/hcg/sampler/deck_tt2` at commit 3692ccc, 111 s of CPU). Ideal differential inputs with 10 ps edges cross 0.1 ps later at each probe, and the clock edge before each probe sets the previous decision (inputs held high across it for 1, left low for 0). The deck holds three samplers side by side.

| sampler at tt | threshold shift after a 1 |
|---|---|
| former, set devices on om and op | 5.3 ps |
| lvt inverters of equal fins between om, op and nmos set devices | 0.7 ps |
| mended `tdc_sa` (inverters with slvt pmos) | 0.0 ps |

The shift in the table is the threshold after a 1 less the threshold after a 0 in the deck's input timing, where a later crossing reads 0, so it has the opposite sign of the offsets below. Copies of the deck with other latch couplings, at tt with probes 0.05 or 0.1 ps apart, placed the fault in the latch and not in the input stage. Precharging xp and xn as well (two devices more) left the former sampler at 5.5 ps. With equal lvt inverters the shift grew to 1.15 ps with one-fin set devices and fell to 0.5 ps with three fins. Inverters with a weaker pmos (rvt, or a 40 nm channel) raised it to 1.55 to 1.75 ps, and above 2.4 ps with an slvt nmos as well, and a three-fin tail gave 0.55 ps. Inverters that switch high, with an slvt pmos or a two-fin lvt pmos, left no shift at the 0.05 ps resolution. The same deck with the slvt and the two-fin inverters found no shift at ss (0.1 ps probes) or at ff (0.05 ps probes) either.

## Fix

Both samplers now drive their latch through inverters (one-fin lvt nmos, one-fin slvt pmos) and nmos set devices of two fins, which pull qb low when om falls and q low when op falls. That adds four devices a sampler, 80 in tdc and ld_window. q keeps its 1 fF of wire and the bridge, and the logic still captures on ref's falling edge.

While a sampler hangs within a fraction of a picosecond of its threshold, both inverters start to rise and q can dip for a few tens of picoseconds before it settles. The study deck saw such a dip 0.5 ps from a threshold at tt, on the 19th probe of the mended sampler after a 1. The logic reads q only on ref's falling edge, 2 ns later, so the dip does no harm, but a measurement must read q late and not at its first crossing.

## Thresholds in the TDC as wired

`measure_tdc_history` (tb/bench/tdc.cpp) finds each tap's threshold and the thresholds of the window's four samplers (qa1, qb1, qa2, qb2, which set the low and high edges of in1 and in2) once after a decision of 0 and once after a decision of 1, on refbuf, tdc and ld_window as the loop wires them, with the samples, sample period and options of `measure_tdc`. It starts from the transfer's line and window edges with brackets of plus and minus half a step and bisects all 40 thresholds side by side, one transient an iteration. Each transient holds an ascending run of probes and then a descending one, ordered so that the sample before each probe lies on the intended side of the probed threshold, with lead samples where no probe can follow. Every sample is also a probe of every other sampler, filed under that sampler's own previous decision. The search stops when every bracket is 0.25 ps or narrower, after at most seven iterations, and `analyse_history` fails on a bracket that is wider, one-sided or contradicted. The loop bench prints the largest shift among the taps (`tdc_history_ps`) and among the window's edges (`window_history_ps`). `build/tb/tdc_probe history` prints both with every threshold.

`signoff sim signoff/henclockgen.toml loop --corner tt` at commit 6c3a93c printed `tdc_history_ps = 0.166` and `window_history_ps = 0.135`. Its search ran six iterations (45, 45, 45, 45, 41 and 6 samples) in 1,560 s of wall time on one core at a time, of which about 220 s went to waiting for `measure_tdc`. The search was the last stage of the bench to end, and the bench took 3,491 s of CPU in all (the ngspice runs of the search were not timed apart from the rest). The same command at ss failed: the search ended undecided on tap 6 after a 0 (23.17 to 23.56 ps) after seven iterations, so the bench exited with 1 and printed no figure (3,078 s of CPU, search 1,416 s of wall time). Its probes for that threshold landed 0.24 to 0.39 ps away from where they were aimed, although each was placed by the error of its own last probe, so the measured offset itself moves by that much from one transient to the next at ss. Until the search allows for that, for example by stopping at a width above the offset's own scatter, it makes the loop bench fail at ss. ff was not run, so at ss and ff only the study deck's single sampler was checked.

The hand runs below, which came before the loop bench's, give every threshold.

| tt, in the TDC as wired | former samplers | mended samplers |
|---|---|---|
| shift of the taps (after a 1 less after a 0) | -5.1 to -5.6 ps (tap 0 undecided) | -0.18 to +0.21 ps |
| shift of the window's edges | -4.9 to -5.1 ps | -0.08 to +0.08 ps |

Both columns come from `build/tb/tdc_probe history` with the variables of `make run-bench` at tt, with the search of commit 3a29cad, on the spice files of commit 85379a4 (former) and bd6387e (mended). Neither run finished. The former ended undecided on tap 0 after a 0 after seven iterations, because a shift of a whole step puts many probes under the other previous decision. The mended run ended undecided on window qa1 after a 0 (11.82 to 12.12 ps), because the search placed the probes by the mean offset error of the run, which missed that threshold by 0.15 ps every iteration. Commit 6c3a93c places each threshold's probes by the error of its own last probe. The figures above are read from the brackets of those runs (0.11 to 0.33 ps wide after the mended samplers), so the after column is good to about 0.2 ps. With the former samplers the thresholds after a 0 sit one step apart from the thresholds after a 1 as well, which is why the staircase of `measure_tdc` read alternately wide and narrow steps.

The search takes about 45 samples an iteration and five iterations when every bracket closes at the expected rate. The mended run at tt above took 1,416 s of CPU for `measure_tdc` and seven iterations of 45, 45, 45, 45, 45, 8 and 6 samples on the loaded machine, well above the 6 core-minutes aimed at. The bracket (half a step each way) and the stop width set the count of iterations. The decisions per sample and the time points per sample (about 360 at a 5 ps maximum step) set the rest.

## Transfer figures before and after

`measure_tdc` through `build/tb/tdc_probe` with the variables of `make run-bench`, on the spice files of commit 85379a4 (before) and bd6387e (after), one run a corner. The window centre is given against the set point.

| corner | set point (ps) | step (ps) | window centre (ps) | dT (ps) | 2dT (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt before | 29.61 | 6.27 | +0.46 | 17.96 | 39.16 | 140 |
| tt after | 30.02 | 6.04 | +0.06 | 17.95 | 39.16 | 1,416 with the search |
| ss before | 35.35 | 8.02 | +1.72 | 23.94 | 47.91 | 129 |
| ss after | 34.78 | 7.72 | +2.95 | 22.42 | 47.79 | 155 |
| ff before | 27.13 | 5.33 | -1.37 | 15.00 | 33.10 | 180 |
| ff after | 26.69 | 5.25 | -1.25 | 15.33 | 32.87 | 192 |

The line is unchanged. The step that `measure_tdc` fits moved by up to 4 % because the history no longer bends its staircase. The thresholds of the search after a 0 give 6.14 ps a tap from tap 1 to tap 15 at tt with the former samplers and 6.12 ps with the mended ones. dT still leaves room for the dither of plus and minus one step: dT less the step and the window centre's distance from the set point is 11.9 ps at tt, 11.8 ps at ss and 8.8 ps at ff.
