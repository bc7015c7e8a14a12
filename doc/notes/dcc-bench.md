# dcc bench

The dcc bench (`build/tb/dcc`, from `tb/dcc/dcc.cpp` and the decks `tb/dcc/*.sp`) measures the spine's duty cycle at 8.0 GHz after the search, at one corner, over eight fixed mismatch samples, once at the corner's own wire scale and once with every wire load doubled. Every figure below is from the schematic.

## Form

The bench first finds the DCO code nearest 8.0 GHz, band at fine 0 and then fine, with the DCO loaded by the DCC (`tb/dcc/dco_probe.sp`, 1.5 ns a probe at a 2 ps maximum step). Each search probes both ends of its range and then the code that the periods of the bracket's ends point at, because the period is close to linear in either code. Two trials on the same side in a row fall back to a bisection step, and no code is probed twice. The result is the same code a bisection finds whenever the frequency rises with the code. The nearer of that code and the next fine code is used. The bench fails if no code comes within 1 % of 8.0 GHz. `make test` runs the search (`tb/dcc/code_search_test.cpp`) against a bisection on six made-up curves (period linear or curved in the code, frequency linear, flat runs of equal frequencies, one jump), with the target at every code's frequency, halfway between codes and outside the range. It gives the bisection's code in every case, and fewer probes on average where the period is linear.

It then writes a copy of the dcc, outbuf, duty_det and strongarm cells for each sample, each device with BSIM-CMG's delvtrand drawn from a normal distribution of 30 mV over the square root of its fin count. Sample k draws from a Mersenne Twister seeded with k, in the order of the devices in the netlist. The DCO's own devices carry no offset.

One transient (`tb/dcc/search.sp`, one `tb/dcc/path.sp` a sample) holds the DCO at that code, driving eight output paths and a ninth without mismatch. Each sample's path is the DCC, the outbuf, the spine load (50 fF of wire and the BUFx16f drawn as its two stages with the extracted capacitance of its input net), the detector on the spine and the comparator. The eight searches are the Verilated `hcg_dcc`, eight instances in one d_cosim wrapper (`tb/dcc/dcc_cosim.sv`), on a 250 MHz reference with 30 ps edges. Their outputs reach the blocks through a bridge and 1 kOhm, with 1 fF of wire on every net. The reference starts high, and start covers its first falling edge at 0.5 ns, which begins the search. Reset is a pulse on rst_n before that edge (0.11 to 0.26 ns), because Verilator sees no falling edge on a reset that is low from time zero. The final code is set at 40.5 ns, and the spine's duty is measured at the 50 % crossings over the 12 cycles from 41.0 to 42.5 ns. The ninth path steps through every code for 1.3 ns each, up to the end of the deck, and gives the step and the range from the duty over the last 0.75 ns of each code. Its code edges sit 0.63 ps before the 0.1 ns grid (see the step control below). The transient runs at trap with a 2 ps maximum step and ngspice's default trtol of 7.

The run at wire = 2 goes through the same steps in a run folder of its own (`wire2`, with its own header), beside the run at the corner's own scale, so the bench keeps two ngspice processes busy. It shares the logic build and the mismatch file, so both scales see the same samples, and it finds its own DCO code, because the doubled wire loads slow the ring.

| figure | meaning |
|---|---|
| duty_min_pct, duty_max_pct | lowest and highest spine duty after the search over the eight samples |
| dcc_step_pct | largest step between adjacent codes, nominal path |
| dcc_range_low_pct, dcc_range_high_pct | duty at code 16 less that at code 0, and at code 31 less that at code 16 |
| the same names ending in `_wire2` | the same figures with every wire load doubled |

Two options serve the 32-seed sweep (`make dcc-sweep`, outside CI). `--first-seed N` draws the eight samples from seeds N to N + 7, and `--no-wire2` leaves out the run at wire = 2. The signoff run uses neither.

`make dcc-sweep` runs `build/tb/dcc_sweep` (from `tb/dcc/mismatch_sweep.cpp`). It starts the batches of a corner side by side, each through `make run-bench` with its own `--first-seed`, takes the corners one after the other, and writes the DCC mismatch sweep from the batches' logs. `DCC_SWEEP_CORNERS` (default `ss,tt,ff`) and `DCC_SWEEP_SEEDS` (a multiple of 8, default 32) set a smaller sweep, whose file `DCC_SWEEP_OUTPUT` names, and `make dcc-sweep-report` rewrites the file from the logs of an earlier sweep in `DCC_SWEEP_RUN`. A corner counts only when every batch printed all eight seeds, the DCO line, the nominal path and its figures. Any other corner is listed as not run to the end and the target fails. A failed batch, or a log line that starts like one of those lines and does not read as one, stops the target with a message. The log reader has a unit test on logs in `tests/cases/dcc-sweep` (`make dcc-sweep-report-test`, part of `make test`).

The program was checked against the shell scripts that it replaced on the smallest sweep, one batch at tt (seeds 1 to 8). The scripts of commit ff7277a, copied with their corner and seed lists cut to tt and seed 1, ran in 582 s of wall time with 546 s of CPU (run folder `/tmp/hcg/scripts/dcc-old`). `make dcc-sweep DCC_SWEEP_CORNERS=tt DCC_SWEEP_SEEDS=8` at commit 4f7dc0b ran in 742 s with 643 s of CPU on a machine at a load of 8 (`/tmp/hcg/scripts/dcc-new`). Both found band 24, fine 159 (7.99935 GHz), and every seed tried the same codes and ended at the same code and duty (49.97 to 50.55 %, worst seed 7 at 50.55 %, code 14), so the two reports have the same tables. Their first lines differ only where the script's text was fixed at 32 seeds. Against the DCC mismatch sweep, these seeds end at the same codes and read 0.03 to 0.06 % lower, as in the runs of the step control below. On batches of 32 seeds a corner made from that batch by renumbering its seeds and offsetting their duties (one set whole, one with a seed line taken out, one with a DCO line changed), the program's report matched the script's, and so did the exit status. The only differences were the generator line and the order of the seeds outside 47.5 to 52.5 %, which the program lists by seed and the script listed by batch file (1, 17, 25, 9). The full sweep of 32 seeds was not run again.

The bench fails on any failed or aborted transient, a waveform that ends early, a search that does not end, or a figure it cannot measure.

Note that the vlnggen shim of this ngspice did not compile a wrapper with one 72-bit output vector, and its source reads every port through a shift of an int, which is wrong above bit 31. The wrapper therefore has one 9-bit output vector a sample, and the bench reads their order from the `outputs.h` that vlnggen wrote. Eight d_cosim instances, each loading its own copy of a one-sample library, ended in a segmentation fault of ngspice at tt, so the eight searches share one instance.

## Cost

Device evaluation sets the cost. The search deck holds about 1,170 BSIM-CMG instances, matrix loads take 92 % of its CPU time, and a time point takes close to four Newton iterations. The searches cannot go faster than one decision a reference cycle, and ten decisions with the start and the final measurement take 42.5 ns. Eight separate decks cost the same, because one output path alone took 3.7 s of CPU a nanosecond at tt against 28 s for the eight paths together.

Before the cuts below, the bench took 1,653 s of CPU at tt (`/usr/bin/time -v`, 29 min 28 s of wall time beside other benches). The logic build took about 21 s, the 15 DCO probes about 85 s (one code was probed twice) and the search deck the rest. The search deck took 25,046 time points over 48.5 ns, a mean step of 1.94 ps against its limit of 2 ps.

Two cuts are kept, and neither changes a check. The DCO search probes 7 codes at tt where the bisection probed 15, and it reaches the same code. The search started on the reference's first falling edge after reset, 2 ns earlier than before, so the deck then ended at 46.5 ns. The bench prints the wall time of the logic build and of each scale's probes and search deck, and at its end the CPU time of all its ngspice runs.

| run | corner | logic build | DCO probes | search deck | bench, CPU | bench, wall |
|---|---|---|---|---|---|---|
| before the cuts | tt | about 21 s | 15, about 85 s | about 1,550 s | 1,653 s | 29 min 28 s |
| after the cuts | tt | 16 s | 7, 33 s | 1,347 s | 1,398 s | 23 min 20 s |
| after the cuts | ss | 19 s | 6, 21 s | 1,080 s | 1,121 s | 18 min 44 s |
| after the cuts | ff | 15 s | 7, 33 s | 1,444 s | 1,495 s | 24 min 55 s |

The runs at tt had five or six other simulations beside them on the 8 cores. An earlier run of the same bench took 1,337 s of CPU at tt (see the results), so CPU times of different runs differ by up to a fifth with the load of the machine. The cuts save about 15 %. The run at wire = 2 then doubled the cost to 41 to 64 core-minutes a corner, and the step control and the start-up cut below bring it to 15 to 21 core-minutes on the machine as it was loaded in those runs.

### Maximum step

The step was tried on a 12 ns deck at tt with the DCO at band 24 and fine 159, the path of sample 1 with its comparator (code 16 stepped to 8 at 6.5 ns, comparator clocked at 250 MHz, detector released at 3 ns) and the nominal path at code 0. The run at a 1 ps maximum step is the reference. Duties are at the 50 % crossings over 4.0 to 6.4 ns and 9.5 to 12 ns, and the detector reading is det_p less det_n at 8.45 ns, just before a comparator clock.

| maximum step | options | accepted time points | Newton iterations | CPU | sample 1 spine | nominal spine | detector |
|---|---|---|---|---|---|---|---|
| 1 ps | | 12,060 | 40,105 | 98 s | 52.389 %, 46.972 % | 39.480 %, 39.481 % | -18.666 mV |
| 2 ps | | 6,061 | 22,838 | 86 s | 52.401 %, 46.989 % | 39.518 %, 39.511 % | -18.593 mV |
| 3 ps | | 4,064 | 16,127 | 40 s | 52.397 %, 47.005 % | 39.529 %, 39.539 % | -18.537 mV |
| 4 ps | | 3,062 | 12,722 | 38 s | 52.407 %, 47.019 % | 39.560 %, 39.565 % | -18.406 mV |
| 4 ps | reltol 2e-3 | 3,061 | 12,487 | 33 s | 52.406 %, 47.019 % | 39.556 %, 39.558 % | -18.419 mV |
| 5 ps | chgtol 1e-17 | 9,325 (3,658 rejected) | 44,525 | 165 s | 52.398 %, 46.972 % | 39.511 %, 39.496 % | -18.712 mV |
| 6 ps | | 2,071 | 9,512 | 21 s | 52.888 %, 47.274 % | 39.410 %, 39.603 % | -19.923 mV |
| 8 ps | | 1,686 (278 rejected) | 9,722 | 21 s | 52.738 %, 47.331 % | 39.007 %, 39.209 % | -15.882 mV |

An iteration took from 2.4 to 3.7 ms of CPU across these runs with the load of the shared machine, so the iterations are the steadier measure. Up to 4 ps every duty stayed within 0.09 % and the detector within 0.3 mV (0.04 % of duty) of the 1 ps run, while 6 ps moved the spine by 0.5 %. A charge tolerance of 1e-17 C lets the step control follow the small nodes, which took 1.3 ps steps and twice the iterations of the 2 ps run. A looser reltol saved 2 % of the iterations. Gear integration at 4 ps stopped early.

The whole search deck at a 4 ps limit then took 2.53 ps steps on average. It stopped with a step too small at 42.5 ns, the tenth comparator clock, after about 17 min of CPU, and the bench began the deck again at 2 ps as it is built to. That second run was stopped. The 12 ns deck held no XSPICE device, but the search deck holds the bridges and the logic, and ngspice then ran it at a trtol of 1 (next section). Its step control therefore held the step below the limit, which the 12 ns deck did not show.

### Step control with the logic in the deck

When a deck holds any XSPICE device, ngspice cuts trtol from its default of 7 to 1 for the whole circuit and prints "Reducing trtol to 1 for xspice 'A' devices". `.options trtol` then has no effect, and only the control variable xtrtol sets it. The search deck therefore ran with a truncation error limit seven times tighter than every deck without the logic. At ff the step fell to 1.1 to 1.5 ps on the edges of the 8 GHz cycle, and nearly a fifth of all time points were rejected and computed again. The bridges and the logic integrate nothing, so the search deck now sets xtrtol to 7.

The settings were compared on the search deck as it was before the start-up cut, run to 8 ns at ff (band 20, fine 174) and at tt (band 24, fine 159). The reference is the same deck at a 1 ps maximum step and trtol 1, which at ff agreed with trtol 7 at 1 ps within 0.0003 % of duty and 0.002 mV. The duty column gives the largest difference from the reference over the eight spines and the nominal path, at the 50 % crossings from 6.0 to 8.0 ns. The detector columns give the difference of det_p less det_n over 4.6 to 6.45 ns, the settling before the first decision, on 400 points a sample.

| corner | maximum step | trtol | time points, accepted (rejected) | Newton iterations | duty | detector, mean | detector, rms | detector, largest |
|---|---|---|---|---|---|---|---|---|
| ff | 1 ps | 1 | 8,088 (1) | 29,202 | reference | reference | | |
| ff | 2 ps | 1, as before | 5,139 (1,131) | 24,170 | 0.095 % | -0.53 mV | 0.56 mV | 0.97 mV |
| ff | 2 ps | 1, reltol 2e-3 | 4,396 (633) | 19,323 | 0.033 % | -0.28 mV | 0.38 mV | 0.78 mV |
| ff | 1.5 ps | 7 | 5,421 (1) | 21,055 | 0.011 % | -0.03 mV | 0.15 mV | 0.32 mV |
| ff | 2 ps | 7 | 4,088 (1) | 16,452 | 0.022 % | 0.01 mV | 0.35 mV | 0.62 mV |
| ff | 2.5 ps | 7 | 3,301 (1) | 13,630 | 0.029 % | 0.05 mV | 0.62 mV | 1.28 mV |
| ff | 3 ps | 7 | 2,767 (2) | 11,640 | 0.086 % | 0.10 mV | 0.93 mV | 1.91 mV |
| tt | 1 ps | 1 | 8,087 (1) | 28,070 | reference | reference | | |
| tt | 2 ps | 1, as before | 4,228 (201) | 16,966 | 0.039 % | 0.08 mV | 0.12 mV | 0.31 mV |
| tt | 2 ps | 7 | 4,088 (1) | 15,882 | 0.014 % | 0.03 mV | 0.10 mV | 0.21 mV |
| tt | 2.5 ps | 7 | 3,301 (1) | 13,052 | 0.015 % | 0.06 mV | 0.18 mV | 0.47 mV |
| tt | 3 ps | 7 | 2,759 (1) | 11,072 | 0.042 % | 0.00 mV | 0.26 mV | 0.56 mV |

At 2 ps, trtol 7 takes 32 % fewer Newton iterations at ff and 6 % fewer at tt, and it comes closer to the reference than trtol 1 in every column. At 2.5 and 3 ps the detector strays further from the reference than before, so the maximum step stays at 2 ps. With trtol 7, reltol = 2e-3 saved 1.6 % at ff and 2 % at tt. trtol = 14 and itl4 = 20 or 50 left every count of the 2 ps run at trtol 1 unchanged, because ngspice had overridden trtol and no time point ran out of iterations.

The whole search deck at ff and wire = 1, after the start-up cut and with the sweep's edges 0.37 ps after the 0.1 ns grid, was then run at 1 ps and trtol 7 as a reference, and at 2 ps with each trtol. The detector and decision columns take each sample's decisions up to the first one that went the other way, 71 and 63 of the 80.

| maximum step | trtol | Newton iterations | duty min, max | step | range down, up | detector at the decisions, rms, largest | decisions the other way | other final codes |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 7 | 155,286 | 49.32, 49.95 % | 0.851 % | 12.49, 11.70 % | reference | | |
| 2 ps | 7 | 86,298 | 49.64, 50.21 % | 0.848 % | 12.48, 11.70 % | 0.34, 0.54 mV | 3 | samples 1 and 5 |
| 2 ps | 1 | 127,747 | 49.47, 50.35 % | 0.859 % | 12.36, 11.79 % | 0.41, 0.70 mV | 3 | samples 5 and 8 |

The decisions that went the other way are those where a sample's comparator threshold lies within a fraction of a millivolt of the detector's reading. Sample 1's tenth decision, for example, read -6.85 mV at 2 ps against -6.83 mV in the reference and still went the other way. Such a sample ends one code (0.7 to 0.9 %) from the reference with either setting, so duty_min and duty_max carry one code of numerical chance. Where the final code is the same, the spine agrees with the reference within 0.01 % at trtol 7 and reads 0.03 to 0.05 % high at trtol 1. The step and the ranges at trtol 7 agree with the reference within 0.01 %, against 0.13 % at trtol 1.

A 1 ps run of the new deck at ff stopped with a step too small at 3.5 ns at both wire scales, where a sweep code edge fell exactly on a point of the 1 ps grid. The same deck ran through at 0.9 ps, and at 1 ps with the sweep's edges 0.37 ps later. The bench reruns a deck at half the step after a stop, so the sweep's edges now sit 0.63 ps before the 0.1 ns grid. In the runs at 2 ps every edge was reached by a shortened step, and no run stopped.

### Start-up

The search now starts on the reference's first falling edge at 0.5 ns, one reference cycle earlier, so the deck ends at 42.5 ns instead of 46.5 ns. The DCO, the code lines and the detector's poles settle within that half nanosecond and the 2 ns before the first decision. In a 6.6 ns run at ff, det_p less det_n just before the first decision (2.45 ns) was within 0.03 to 0.07 mV of the reading after the old start-up (6.45 ns) in every sample, and every sample decided the same. The sweep holds each code for 1.3 ns instead of 1.4 ns, which leaves 0.55 ns for settling before its window. Its first four codes read within 0.009 % of the duty at 1.4 ns, and the two halves of each window agree within 0.01 %.

### Runs after the cuts

Each run is one `make run-bench COMMAND=build/tb/dcc CORNER=.. RUN=..` with both scales, and the CPU time is the bench's own cpu_s. The machine's load average was 6 to 8 during the run at ff and 3 to 4 at tt and ss, with other simulations beside it.

| run | commit | corner | bench, CPU | bench, wall | search deck, wall, wire = 1 and 2 |
|---|---|---|---|---|---|
| 1 | e7385bd | ff | 1,281 s (21.3 min) | 696 s | 617 s, 616 s |
| 2 | 263966d | tt | 1,153 s (19.2 min) | 589 s | 566 s, 553 s |
| 3 | 263966d | ss | 895 s (14.9 min) | 458 s | 438 s, 427 s |

The figures are in the results below. An iteration of the search deck took from 6 to 14 ms of CPU across these runs and the slices with the load of the machine, and the runs of the third design took about 14 ms. The search deck at ff now takes about 86,000 iterations a scale against about 140,000 before, and at tt about 84,000 against about 99,000. Under the load of the third design's runs the bench would therefore take about 40 core-minutes at ff and at tt, and the plan's budget holds only on a machine loaded as in the runs above.

### Other ideas checked

The nominal path's sweep could run in a deck of its own, but inside the search deck it adds about 96 of the 1,170 instances for the same time. Alone it needs the DCO as well, about 200 instances for the same 42.5 ns, so it would cost twice as much.

The DCO's ring could be replaced by a recorded waveform on the input of its own output stage. That removes at most the DCO's 103 instances (under a tenth of the deck), and a source would then stand in for part of the DCO, which the project's rules exclude for the IP's analog blocks. It was not tried.

Built at -O0 (Verilator's `OPT_GLOBAL`), the logic took 16 s against about 21 s, which was not worth a second build setup.

No part of the reference cycle is quiet. At ff the accepted points were spread evenly over the cycle, about 320 in every 0.5 ns, because the DCO and the nine paths switch at 8 GHz throughout. Only the 125 ps cycle of the DCO has quieter parts, and there the step already sat at its limit.

## Results

| run | corner | DCO | duty min | duty max | step | range down, up | time |
|---|---|---|---|---|---|---|---|
| first cut of the DCC | tt | band 25, fine 82, 7.9999 GHz | 49.67 % | 50.93 % | 0.61 % | 8.99 %, 8.53 % | 1,210 s |
| DCC recentred and 25 % longer varactors | tt | band 24, fine 159, 7.9993 GHz | 49.93 % | 50.55 % | 0.81 % | 11.54 %, 10.97 % | 1,337 s |
| DCC recentred and 25 % longer varactors | ss | band 30, fine 97, 7.9998 GHz | 49.84 % | 51.01 % | 1.05 % | 14.21 %, 12.47 % | 1,295 s |
| DCC recentred and 25 % longer varactors | ff | band 20, fine 175, 8.0003 GHz | 49.11 % | 50.09 % | 0.87 % | 12.43 %, 11.90 % | 1,828 s |
| as above, wire = 2 | ff | band 20, fine 176, 8.0001 GHz | 49.48 % | 50.44 % | 1.00 % | 13.25 %, 12.96 % | 1,914 s |
| as above, wire = 2, midpoint fixed | ss | band 30, fine 100, 7.9997 GHz | 44.55 % | 52.18 % | 2.19 % | 25.59 %, 25.19 % | 1,188 s |
| as above, before the cuts in the bench | tt | band 24, fine 159, 7.9993 GHz | 49.93 % | 50.55 % | 0.81 % | 11.54 %, 10.97 % | 1,653 s |
| after the cuts in the bench | tt | band 24, fine 159, 7.9993 GHz | 49.93 % | 50.55 % | 0.82 % | 11.56 %, 10.96 % | 1,398 s |
| after the cuts in the bench | ss | band 30, fine 97, 7.9998 GHz | 49.83 % | 51.02 % | 1.06 % | 14.22 %, 12.48 % | 1,121 s |
| after the cuts in the bench | ff | band 20, fine 175, 8.0003 GHz | 49.11 % | 50.09 % | 0.89 % | 12.46 %, 11.88 % | 1,495 s |

In the runs at tt before and after the cuts every sample tried the same codes and ended at the same code. The duties agree within 0.002 %, the step within 0.004 % and the ranges within 0.013 %, a little of which comes from the sweep starting at 1.5 ns instead of 3 ns. At ss the run after the cuts found the same DCO code as the earlier run at ss, the samples again ended at codes 10 to 31 with sample 2 at code 31, and every figure is within about 0.01 % of that run. At ff the DCO code is the same as in the earlier run at ff, the samples ended at codes 4 to 15 as before, the duties agree within 0.01 %, and the step reads 0.89 % against 0.87 % and the ranges within 0.03 %.

The nominal path crosses 50 % near code 9 in the first run at tt and near code 14 in the second. The samples ended at codes 2 to 17 in the first run and at codes 7 to 22 in the second. At ss the nominal path crosses 50 % near code 21 and the samples ended at codes 10 to 31. Sample 2 read low at every trial code in both halves of the search, so it ended at code 31 with 49.84 %, at the top of the range. At ff the nominal path crosses 50 % near code 10 and the samples ended at codes 4 to 15. Every sample at ff ended between 49.1 and 50.1 %, so the loop settles about 0.5 % below 50 % at that corner. That points to the difference between the spine's area, which the detector compares with half the supply, and its 50 % crossings.

The runs at wire = 2 were made by hand (`WIRE=2` with the project's runner), because the bench prints its figures at the corner's own wire scale only. The first one at ss found the midpoint overflow of the search (see the note on it), and the ff run at wire = 2 was made with the logic before that fix, which no sample there reached.

At ss with doubled wire loads the nominal path gave 42.1 % at code 16 and crossed 50 % near code 21, and the steps grew to 1.4 to 2.2 %. Three samples needed all of the range, and sample 2 ended at code 31 with 44.55 %, so duty_low_wire2 was missed at ss. The cause was the outbuf on the doubled spine wire, not the varactor nodes, and the fix is a DCC four times larger and a stronger outbuf (notes on the wire = 2 miss).

The rows duty_low and duty_high (47.5 and 52.5 %) and their stretch rows (48.5 and 51.5 %) were met at tt, ss and ff by the second design at wire = 1. Its margin was in the range at ss, where one sample needed all of it.

### Third design

The third design has a DCC four times larger and a stronger outbuf (notes on the wire = 2 miss). Each run below is one run of the bench through the project's runner at the corner's own wire scale, which prints both scales. The machine ran 8 to 10 ngspice processes on its 8 cores during these runs.

| corner | wire | DCO | duty min | duty max | step | range down, up | code 16 | final codes |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | band 24, fine 159, 7.9994 GHz | 50.01 % | 50.60 % | 0.76 % | 11.11, 10.44 % | 52.75 % | 8 to 16 |
| tt | 2 | band 24, fine 162, 8.0003 GHz | 50.01 % | 50.63 % | 0.77 % | 11.27, 10.67 % | 53.09 % | 8 to 16 |
| ss | 1 | band 30, fine 97, 7.9998 GHz | 50.05 % | 50.96 % | 0.75 % | 11.09, 10.12 % | 49.11 % | 12 to 24 |
| ss | 2 | band 30, fine 100, 7.9997 GHz | 50.18 % | 50.93 % | 0.87 % | 12.58, 11.16 % | 49.19 % | 11 to 24 |
| ff | 1 | band 20, fine 174, 7.9992 GHz | 49.47 % | 50.05 % | 0.87 % | 12.36, 11.78 % | 55.50 % | 6 to 11 |
| ff | 2 | band 20, fine 176, 8.0001 GHz | 49.49 % | 49.98 % | 0.86 % | 12.47, 11.77 % | 55.82 % | 5 to 11 |

| corner | bench, wall | bench, CPU | search deck at wire = 1, wall | search deck at wire = 2, wall |
|---|---|---|---|---|
| tt | 24 min 29 s | 2,769 s | 1,423 s | 1,415 s |
| ss | 22 min 16 s | 2,461 s | 1,287 s | 1,251 s |
| ff | 33 min 14 s | 3,856 s | 1,935 s | 1,835 s |

Every sample at every corner and both scales ended inside the range, at most 11 codes from code 16 and never at code 0 or 31. The duty rows hold at both scales with at least 1.54 % to spare and the stretch rows with at least 0.54 % (ss, 50.96 %). The doubled wire moves code 16 by at most 0.34 % and the step by at most 0.13 %. At ff the samples still settle up to 0.5 % below 50 %, and at tt and ss up to 1 % above it.

The bench's wall time is that of one scale, because the two run side by side, and its CPU time is twice as large as before. The DCO at ff now sits one fine code lower than before (174 against 175), because the DCC's input stage is four times larger and loads the DCO's output more.

The 32-seed sweep (`make dcc-sweep`, four batches of eight seeds at wire = 1 side by side, results in the DCC mismatch sweep) took 1,660 to 1,697 s of wall time a batch at ss (1,331 to 1,352 s of CPU), 1,612 to 1,652 s at tt (1,444 to 1,489 s) and 1,805 to 1,903 s at ff (1,781 to 1,876 s), with 11 to 15 processes on the 8 cores.

### Step control and start-up cut

The same design as above, run with the bench of the runs after the cuts (commit e7385bd at ff, 263966d at tt and ss).

| corner | wire | DCO | duty min | duty max | step | range down, up | code 16 | final codes |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | band 24, fine 159, 7.9994 GHz | 49.97 % | 50.55 % | 0.75 % | 11.13, 10.44 % | 52.73 % | 8 to 16 |
| tt | 2 | band 24, fine 162, 8.0003 GHz | 49.99 % | 50.60 % | 0.77 % | 11.28, 10.66 % | 53.07 % | 8 to 16 |
| ss | 1 | band 30, fine 97, 7.9998 GHz | 50.04 % | 50.80 % | 0.75 % | 11.13, 10.11 % | 49.13 % | 12 to 23 |
| ss | 2 | band 30, fine 100, 7.9997 GHz | 50.18 % | 50.93 % | 0.87 % | 12.61, 11.15 % | 49.19 % | 11 to 24 |
| ff | 1 | band 20, fine 174, 7.9992 GHz | 49.64 % | 50.20 % | 0.85 % | 12.49, 11.69 % | 55.56 % | 6 to 11 |
| ff | 2 | band 20, fine 176, 8.0001 GHz | 49.71 % | 50.27 % | 0.86 % | 12.53, 11.76 % | 55.87 % | 5 to 11 |

At tt every sample at wire = 1 tried the same codes and ended at the same code as seeds 1 to 8 of the 32-seed sweep, which ran with trtol 1, and every spine reads 0.03 to 0.06 % lower. At ss seed 2 took the other branch at its fourth decision and ended at code 23 with 50.23 % instead of code 24 with 50.96 %, and the other seven match within 0.01 %. At ff seed 1 ended at code 8 with 50.20 % instead of code 7 with 49.47 %, and the others match within 0.05 %. Both are decisions of the kind described under the step control, and the 1 ps reference at ff put seed 1 at code 7 and seed 5 at code 5. The step and the ranges moved by at most 0.13 % from the third design's runs, toward the 1 ps reference where it was run. The duty rows hold at both scales with at least 1.57 % to spare (ss, wire = 2, 50.93 %) and the stretch rows with at least 0.57 %.

