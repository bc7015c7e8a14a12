# Loop bench: CPU cost and the two-run form

## Why two runs

A 2 ns slice of the whole transistor deck (all ten blocks through `spice/henclockgen.sp`, codes from DC sources, the DCO running at 8 GHz, trap integration, 1 ps maximum step, one thread) took 96.8 s of CPU at tt and 99.8 s at ss, for 2,088 time points each, on the first cut. A settling run of 550 ns on the whole deck would take about 7.4 hours a corner, far beyond 30 minutes. The loop bench therefore makes a settling run of 72 reference cycles with the DCO, the ILFD and the divider behavioural (one XSPICE oscillator at the divided rate, driven by the logic's fine code through the fine table measured at the corner) and refbuf, tdc and ld_window as transistors, and ten reference cycles of the whole transistor deck from a 30 ps phase error.

## Where the time goes

Device evaluation sets the cost of a time point, and the edges set the number of time points. Each reference cycle carries two div edges that run through the whole TDC line, two ref edges and the lock window, and the steps around them dominate. On a 21 ns deck of refbuf, tdc and ld_window at tt (5 reference cycles):

| deck | instances | options | time points | CPU |
|---|---|---|---|---|
| first cut | 704 | chgtol 1e-17, 10 ps | 3,453 | 82.3 s |
| first cut | 704 | chgtol 1e-17, 50 ps | 1,953 | 60.4 s |
| current | 531 | chgtol 1e-17, 10 ps | 3,962 | 74.2 s |
| current | 531 | chgtol 1e-17, 50 ps | 2,458 | 52.0 s |
| current | 531 | chgtol 1e-16, 50 ps | 1,625 | 28.1 s |

The instance cut (tdc 520 to 422, ld_window 176 to 101) saves only about a tenth, because the current line is eight fins wide and steps a little finer around each edge. The looser charge tolerance saves about half (see the note on step control), but a 50 ps or even a 10 ps maximum step did not survive a sampler left metastable, which stopped the tt settling run and most TDC staircases, so the TDC decks and the settling run run at 5 ps. In the settling run 5 ps cost about the same per simulated nanosecond as 10 ps (10.6 against 11.8 ns a minute), because the edges set the steps.

## Instance cut

| block | first cut | now | change |
|---|---|---|---|
| tdc | 520 | 422 | sampler of 15 devices (strongarm with a set-keeper latch and no xp and xn precharge) instead of 21; the varactor units of a tap are one instance |
| ld_window | 176 | 101 | the window's flops are the same strongarm sampler, each delay cell is two varactor-loaded inverters, and the 23 ps centring cell is gone |
| refbuf | 8 | 8 | |

A line of non-inverting taps with single-ended flops would have cut further, but it cannot reach a 6 ps tap on this kit and would leave the tap delay to the line's own gates (see the note on the TDC tap load).

## Time of each run at tt

`make run-bench COMMAND=build/tb/loop CORNER=tt` on the shared 8-core machine, with other benches running beside it. Wall times from the run folder; every run is one ngspice thread.

| run | wall time | note |
|---|---|---|
| DCO search, 5 band probes and the fine table of the chosen band with the next band's bottom | 2 min 3 s | beside the TDC |
| ILFD search, 4 free-running codes and the divide-by-2 check with the divider | 1 min 49 s | beside the TDC |
| TDC measurement, 16 coarse and 24 fine samples | 10 min 36 s | 4 attempts at 20 and 10 ps stopped before the 5 ps runs (7 min 33 s) |
| logic build through vlnggen | 21 s | |
| placement pass (whole deck, 9.25 ns) and the behavioural settling probe | 4 min 14 s | one pass for both runs |
| transistor run, ten reference cycles (52 ns) | 20 min 57 s | beside the settling run |
| settling run at 10 ps | 18 min 51 s | stopped at 224 ns on a metastable sampler |
| settling run at 5 ps, 72 reference cycles (300 ns) | 28 min 22 s | rerun whole after the stop |
| model step response (hcg_ctrl built by Verilator, 11 cycles) | about 1 min | run outside the bench at tt |

The whole bench took 62 min 21 s of wall time and 86 min 10 s of CPU, of which 19 minutes went to the settling run that stopped and 3 to the TDC attempts at large steps. With the TDC and the settling run started at 5 ps, as the bench now does, the same runs come to about 66 core-minutes and about 45 minutes of wall time. That is over the budget of 45 core-minutes a corner, so the loop bench's budget stays a pending item. The settling run is the longest part, and its time goes to the edges of the 531 transistor instances, not to the maximum step.

## Time of each run at ss

The same command at ss, with the TDC and the settling run started at 5 ps. No run stopped.

| run | wall time |
|---|---|
| DCO search (three fine tables, because the first two bands missed 8.0 GHz) | 3 min 19 s |
| ILFD search | 1 min 24 s |
| TDC measurement, beside the two searches | 4 min 54 s |
| logic build | 17 s |
| placement pass | 3 min 17 s |
| transistor run | 19 min 3 s |
| settling run, beside the transistor run | 26 min 31 s |
| model step response | 24 s |

The bench took 35 min 24 s of wall time and 58 min 30 s of CPU, against the budget of 45 core-minutes a corner. ff was not run.

## Attempts on the budget

| attempt | change | result |
|---|---|---|
| 1 | fewer instances in tdc and ld_window (704 to 531) | 10 % on a 21 ns deck of the three blocks |
| 2 | chgtol 1e-16 and a 50 ps maximum step in the TDC decks and the settling run | half the time points, but the runs stopped on metastable samplers; 5 ps is needed, and costs about what 10 ps did |
| 3 | one placement pass for both runs, the settling run placed by a behavioural probe of a few seconds | 4 min 14 s and 3 min 17 s of placement against 6 min before |
| 4 | each stage started as soon as its inputs exist (see below) | 51 min 3 s of wall time at ff against 58 min 8 s, the same CPU time |
| 5 | TDC measured from one launch of the line and a few bracketing samples | dropped: the samplers' thresholds depend on the decision before, so the figures moved with the order of the samples (notes on the TDC samplers' history) |
| 6 | whole deck with `chgtol=1e-16 xmu=0.4` at a 2 ps maximum step, so that ff need not rerun at 1 ps | dropped: the 9.25 ns placement deck at ff ran at about 68 s a simulated nanosecond, slower than the 1 ps rerun with the default options (about 48 s) |
| 7 | 0.05 fF on every node between series devices of the divider, where the whole deck at ff went to NaN at 2 ps (notes on the loop decks at ff and the divider's series nodes) | both whole-deck runs at ff run at 2 ps from their first attempt. On the same machine the 9.25 ns placement deck at ff took 139.6 s of CPU at 2 ps (6,396 time points) against 179.9 s for the former deck at 1 ps (9,355), and the placement deck at tt kept its 4,954 time points and its CPU (104.5 against 104.9 s) |
| 8 | the placement pass started beside the ILFD lock check, the model's step response right after the transistor run, beside the settling run | the lock check's 19 s off the transistor chain at ff and the model's 10 s off the end of the bench, from the stage times of the run below, not measured on its own |

## Stages started as soon as their inputs exist

The ILFD's free-running search does not depend on the DCO, because a stopped DCO holds its output whatever its codes, so it runs beside the DCO search and the TDC measurement. The ILFD's lock check runs beside the logic build. The settling run places its own reference from its behavioural probe, so it no longer waits for the placement pass, and the placement pass needs the TDC's set point only after its own run, so it no longer waits for the TDC. Each run takes its own copy of the presets and reads the TDC figures when it needs them. The bench writes its figure lines in one block at the end, so that no comment line of a thread still running can split one.

At ff both whole-deck runs then stopped at a 2 ps maximum step and were rerun at 1 ps, so the transistor run set the wall time there. The same bench at ff before and after the change, each alone on its share of the machine with other benches running beside it:

| stage | before (s) | after (s) |
|---|---|---|
| DCO search | 323 | 245 |
| ILFD search (free-running codes, then the lock check) | 228, after the DCO search | 48 beside the DCO search, then 126 beside the logic build |
| TDC measurement | 568 | 448 |
| placement pass | 609, after the TDC | 477, from the end of the lock check |
| settling run | 1,946 | 2,051, with its wait for the TDC |
| transistor run | 2,253 | 2,196 |
| whole bench, wall | 3,488 (58 min 8 s) | 3,063 (51 min 3 s) |
| whole bench, CPU | 5,748 (95.8 core-minutes) | 5,532 (92.2 core-minutes) |

Every figure of the two runs was the same except the settling run's, whose reference is now placed without the transistor run's shift: start error -20.5 against -17.5 ps, lock at cycle 36.0 against 35.0, held 36.0 against 37.0 cycles, final error -1.1 against -1.5 ps, settle_locked 1 in both. The stage times move by up to a fifth between runs with the load of the machine, which other benches shared. The CPU time does not change, because every simulation is still run. At tt the TDC measurement (729 s in the clean-clone run) gates the settling run, which is then the longest chain. From the clean-clone run's stage times the wall time at tt would fall from about 47 to about 43 minutes, because the logic build and the placement pass leave that chain. tt and ss were not rerun with this change.

The bench stays over its budget (58.5 core-minutes at ss, about 66 at tt without a rerun, 92 at ff where both whole-deck runs are rerun at 1 ps) and over the 30 minutes of wall time (51 minutes at ff). The settling run holds about 45 % of it. What remains is to cut the time points of each reference cycle, which the two div edges through the whole line and the window set.

## The reordered bench at tt and ss

`make run-bench COMMAND=build/tb/loop` at tt and at ss, side by side with each other on an otherwise lightly loaded machine:

| stage | tt (s) | ss (s) |
|---|---|---|
| TDC measurement | 268 | 245 |
| placement pass | 196 | 153 |
| transistor run | 1,027 | 968 |
| settling run | 1,543 | 1,245 |
| whole bench, wall | 1,688 (28 min 8 s) | 1,473 (24 min 33 s) |
| whole bench, CPU | 3,070 (51 core-minutes) | 2,841 (47 core-minutes) |

Every row was met at both corners: settle_locked 1 (flag at cycle 36.0 and 34.0, held 36.0 and 38.0 cycles), tran_correct 1 (-29.9 to -10.9 ps and -29.9 to -10.8 ps), spur_dbc -52.4 and -59.8 dBc, power_mw 3.99 at tt and step_error_pct 6.58 and 7.49 %. tt and ss now fit the 30 minutes of wall time but not the 45 core-minutes, and ff fits neither.

## Every corner at the 2 ps step

With the divider's series nodes loaded (attempt 7), neither whole-deck run stops at any corner that was run, and the chain of the transistor run is the DCO search, the logic build, the placement pass and the transistor run. The placement pass starts as soon as the logic is built, beside the ILFD lock check, and the transistor run waits for the lock check and the TDC's set point only once the placement exists. The model's step response follows the transistor run on the same thread, so it no longer waits for the settling run.

`make run-bench COMMAND=build/tb/loop` at commit e434d52, at ff and then at tt, on a lightly loaded machine (the program was copied out of `build/tb/loop` first, so that a build in the shared tree could not replace it during the run). Wall times in seconds, and the CPU of the two whole-deck runs as their ngspice processes report it:

| stage | ff | tt |
|---|---|---|
| DCO search | 82.9 | 52.5 |
| ILFD search, beside the DCO search | 18.8 | 17.0 |
| TDC measurement, from the start | 200.2 | 133.0 |
| logic build | 8.6 | 8.3 |
| ILFD lock check, beside the logic build and the placement pass | 19.0 | 16.6 |
| placement pass (9.25 ns) | 195.4 (193.9 CPU, 6,396 time points) | 101.6 (101.5 CPU, 4,954 time points) |
| transistor run (52 ns) | 766.2 (765.9 CPU, 37,598 time points, 20.4 ms a point) | 602.1 (601.9 CPU, 27,759 time points, 21.7 ms a point) |
| model step response, with the build of its logic | 10.6 | 10.2 |
| settling run, with its wait for the TDC | 916.4 | 844.2 |
| whole bench, wall | 1,064 (17 min 44 s) | 913 (15 min 13 s) |
| whole bench, CPU | 2,116 (35.3 core-minutes) | 1,721 (28.7 core-minutes) |

Both corners meet the plan's 50 core-minutes and 40 minutes of wall time alone. The transistor chain sets the wall time at ff (1,064 s against about 1,027 s for the settling run's end), and the settling run at tt. Part of the fall against the earlier runs comes from the machine and not from the bench: at tt, where the change moved no time point of the placement deck, the bench took 28.7 core-minutes against 51 in the run beside the ss bench. ss was not run with this change.

| figure | ff | tt |
|---|---|---|
| presets (band, fine, ILFD code) | 20, 174, 10 | 24, 159, 11 |
| settling run: start error, lock cycle, cycles held, final error | -20.4 ps, 36.0, 36.0, -1.5 ps | -21.2 ps, 36.0, 36.0, -1.6 ps |
| settle_locked | 1 | 1 |
| transistor run: DCO cycles in each divided cycle, error at the first and last cycle | 32 to 32, -30.0 to +4.8 ps | 32 to 32, -30.0 to -10.3 ps |
| tran_correct | 1 | 1 |
| spur_dbc | -52.0 | -56.7 |
| power_mw (analog blocks) | 6.34 (printed as a comment) | 4.15 |
| model's fine table scaled to the run's DCO at the preset | 1.00045 (+3.63 MHz) | 0.99995 (-0.42 MHz) |
| step_error_pct | 11.7 | 8.73 |
| transistor_cpu_s_per_us | 14,680 | 11,558 |
| model_cpu_s_per_us | 2.48e-4 | 2.26e-4 |
| speed_ratio | 5.9e7 | 5.1e7 |

The speed figures come from the bench's own runs. transistor_cpu_s_per_us is the CPU of the ten-cycle transistor run's ngspice process, read from /proc at the end of its analysis, over the 52 ns it simulates from time zero. ngspice's own `rusage` times are wall times and were not used. model_cpu_s_per_us is the CPU of the thread that runs the model's step response over the time it simulates. That response runs on for 25,000 reference cycles (100 us), of which the first eleven are compared, because loading the logic costs about 2 ms and would otherwise set the figure (0.05 s a microsecond over the eleven cycles alone, measured outside the bench). The Verilator build of the logic is a child process and is not counted.

## With the DTC

The DTC adds 104 instances to the settling run's deck (refbuf, tdc and ld_window hold 531) and to the whole transistor deck, and its edges add time points in every reference cycle. The bench also measures the DTC's curve for the model (`measure_dtc_curve`, a power deck and one transient of 28 copies of refbuf and the DTC) beside the TDC measurement, and the settling run lasts 80 reference cycles instead of 72 (notes on the loop bench with the DTC).

Stage times of `signoff sim signoff/henclockgen.toml loop --corner tt` at commit 5e521c0, three cores for this bench and two others of the same kind on a machine with a load average of 10 to 12 on 8 cores. That run still held the samplers' history search, which ended undecided, so it printed no figures:

| stage | wall (s) | note |
|---|---|---|
| DCO search | 83 | |
| ILFD search | 44 | |
| DTC curve | 140 | beside the TDC measurement |
| TDC measurement | 392 | the coarse staircase ran again at 2.5 ps after a stop at 5 ps |
| placement pass | 293 | 143 s of CPU, 4,965 time points (4,954 without the DTC) |
| transistor run | 1,108 | 882 s of CPU, 27,604 time points, 31.9 ms a time point |
| history search | 3,137 | |
| settling run, with its wait for the TDC | 3,216 | |
| whole bench | 3,349 | 5,192 s of CPU with the history search, whose own share was not read |

The transistor run's time points hardly moved with the DTC (27,604 against 27,759 at commit e434d52), and its cost a time point rose from 21.7 to 31.9 ms, mostly from the machine's load (the placement pass kept its time points and took 143 s against 101.5 s). The settling run alone took close to an hour of wall time while it shared its core.

