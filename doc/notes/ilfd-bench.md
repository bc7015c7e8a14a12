# ILFD bench

The ilfd bench (`build/tb/ilfd`, from `tb/ilfd/ilfd.cpp` and the functions in `tb/bench/ilfd.cpp`) runs once a corner under signoff. The ILFD is driven by the DCO's own output stage, whose devices the bench copies from the corner's netlist (the two inverters behind the dco's out port), fed through 100 Ohm by a cosine of a piecewise-linear phase. Each step of a run therefore has its own input frequency, the phase never jumps, and a stopped step holds the ring node high as a stopped DCO does. One transient holds many steps, and the code lines switch between steps.

## Runs

| run | what is stepped | load on the ILFD's out |
|---|---|---|
| band centres | every band of the DCO at fine 128 (`measure_dco_centres`), four periods a band | the DCO bench's own |
| free-running | all 16 codes with the DCO stopped, 1.4 ns each | tspc_div's clock buffer |
| lock ranges | three rounds of probes for all 16 codes, described in `ilfd.hpp` | tspc_div's clock buffer |
| free-running and lock ranges with every wire load doubled | as the two rows above | tspc_div's clock buffer |
| divider check | the SAR's codes on 5.0 and 8.0 GHz at 5 % below and above the channel | the whole tspc_div at N2 = 16 |
| ratio scan | the SAR's code on 5.0 GHz from 1.0 to 3.5 times its free-running frequency in steps of 0.25 | tspc_div's clock buffer |

A step counts as locked at divide-by-n when every output cycle after the step's settling time holds exactly n input cycles and the output's phase against the input moves by less than 0.03 of an input cycle. The SAR's code is found as the logic finds it: a binary search of the free-running frequency against half the channel, then the code above if it is nearer.

The whole divider is 227 transistors and made a step run nine times slower (11 ms a time point against 0.9 ms at tt). Its flops sit behind its two-inverter clock buffer and the ILFD's own output stage, and on an early sizing at tt the free-running frequency moved by 0.02 % between the two loads. The searches therefore drive the clock buffer alone, which the bench copies from the netlist, and the divider check repeats the points that the design target judges with the whole divider.

The bench keeps two simulations running. One thread runs the ILFD's own runs at the corner's wire scale in the order of the table, and a second runs the free-running and lock-range decks at wire = 2 (the corner's header with its wire param doubled, in a run folder of its own) and then the band centres, which only the figures at the end need. `--no-wire2` leaves out the wire = 2 runs.

## Figures

| figure | meaning |
|---|---|
| margin_pct | worst input from 5.0 to 8.0 GHz of how far the best code's lock range extends beyond it on both sides, in percent of the input (the specification's divider_margin) |
| margin_input_ghz | the input where that worst margin sits |
| sar_margin_pct | worst over the seven channels of the margin at the code the SAR keeps |
| map_error_bands | worst over the codes of the band at which the lock-range centre sits, against 2 code + map_offset, map_offset = 0, with each band placed at its fine code 128 |
| map_offset_mean | mean of that error, the map_offset that would centre it at this corner |
| centre_offset | worst over the codes of the free-running frequency against the lock-range centre, in half ranges |
| margin_wire2_pct, margin_wire2_input_ghz, sar_margin_wire2_pct | margin_pct, margin_input_ghz and sar_margin_pct with every wire load doubled |
| open_edge_codes | codes whose search ended inside the lock range (the search stops at 16 GHz), left out of map_error_bands, map_offset_mean and centre_offset |
| loaded_failures | divider-check points that do not divide by 2 |
| divide3_low_ghz, divide3_high_ghz | lowest and highest input of the ratio scan that divides by 3 |
| seconds | wall time of the bench |
| cpu_s | user and system time of the bench and every ngspice run |

Every deck prints its time points and Newton iterations (`rusage`) before its end, and the bench adds them up over the decks of the run in a comment line (`# ngspice work`), a measure of its cost that does not depend on the load of the machine.

## Band centres

The logic counts the DCO's position as band + (fine - 128) / W, so a band is placed at its frequency at fine code 128. The bench measures that one code a band, in one transient in the second thread, and reads log frequency linearly between bands. It used to measure the DCO bench's whole band table (64 band ends, six periods each) and take the geometric mean of each band's ends. At tt that table took 341 s of wall time on two processes. The lock-range centres themselves are only known to the resolution of the search (2.5 to 5 % of twice the free-running frequency, about a band), so four periods a band, good to about 1e-4, are ample.

## Doubled wire loads

The row divider_margin_wire2 judges margin_pct with every wire load doubled. The bench finds it by the same runs and the same search as margin_pct, with the ILFD, its drive stage and its clock-buffer load at wire = 2, and prints the SAR's margin at wire = 2 from the same ranges. The band centres and the other figures stay at the corner's own scale.

| corner | margin_pct (input, GHz) | margin_wire2_pct (input, GHz) | sar_margin_pct | sar_margin_wire2_pct |
|---|---|---|---|---|
| tt | 27.85 (8.00) | 29.57 (7.82) | 27.85 | 30.99 |
| ss | 28.22 (6.46) | 25.69 (8.00) | 28.66 | 25.69 |
| ff | 29.41 (6.50) | 29.42 (6.46) | 29.41 | 28.63 |

The doubled wire slows every code by 0.6 to 1.1 % at tt. The margins move by up to 3.1 points either way because an edge is found only to a probe of the search (2.5 to 5 % of twice the free-running frequency), and a slower code can put an edge on the other side of a probe. At ss the worst input at wire = 2 is 8.0 GHz, where code 15 locks up to 10.05 GHz against 10.37 GHz at wire = 1. Every margin is at least 25.7 %, against the specification's 3 %.

The wire = 2 runs add about as much CPU as the free-running and lock-range runs at the corner's own scale, about 200 s at tt. The wall time grows less, because they run beside the ILFD's other runs and only the band centres wait for them. At tt, in runs at a load average of about 7, the bench took 4 min 20 s of wall time and 6 min 6 s of CPU without the wire = 2 runs and 5 min 6 s and 9 min 35 s with them.

## Cost

Runs of `make run-bench COMMAND=build/tb/ilfd` at each corner, one bench at a time, on a machine shared with other runs (load average 6 to 8 on 8 cores), with the wall and CPU time from `/usr/bin/time -v`. The stage columns are wall times from the bench's own timers.

| corner | version | wall time | CPU time | band table | free-running | lock ranges | divider check | ratio scan |
|---|---|---|---|---|---|---|---|---|
| tt | whole band table before the ILFD's runs | 11 min 47 s | 12 min 49 s | 341 s | 33 s | 246 s | 47 s | 41 s |
| tt | band centres beside the ILFD's runs, counted from 100 ps | 3 min 51 s | 5 min 18 s | 90 s, beside | 21 s | 153 s | 30 s | 27 s |
| tt | band centres counted from 250 ps | 4 min 1 s | 5 min 47 s | 109 s, beside | 22 s | 161 s | 32 s | 27 s |
| ss | whole band table before the ILFD's runs | 7 min 52 s | 10 min 54 s | 227 s | 16 s | 158 s | 36 s | 36 s |
| ss | band centres beside the ILFD's runs, counted from 250 ps | 4 min 48 s | 6 min 48 s | 125 s, beside | 20 s | 203 s | 35 s | 30 s |
| ff | band centres counted from 250 ps (load average 4) | 3 min 18 s | 4 min 32 s | 75 s, beside | 14 s | 119 s | 32 s | 33 s |
| tt | free-running and lock ranges at wire = 2, then the band centres, beside the ILFD's runs (load average 9 to 12) | 5 min 15 s | 9 min 21 s | 117 s, after 21 s and 178 s at wire = 2 | 21 s | 159 s | 35 s | 36 s |
| ss | as above (load average 8 to 10) | 6 min 37 s | 11 min 31 s | 158 s, after 24 s and 216 s at wire = 2 | 28 s | 225 s | 42 s | 42 s |
| ff | as above (load average 8 to 10) | 4 min 41 s | 8 min 26 s | 121 s, after 22 s and 139 s at wire = 2 | 15 s | 137 s | 45 s | 34 s |

At both corners every lock range, and so every figure that does not read the band table, was the same before and after: margin_pct 27.846 % at tt and 28.221 % at ss, sar_margin_pct 27.850 % and 28.663 %, centre_offset 0.039 and 0.082, no open edges and no loaded failures, and the divide-by-3 range 7.648 to 8.285 GHz at tt and 7.393 to 8.009 GHz at ss. The figures that read the band table moved by less than 0.011 band: map_error_bands from 0.922 to 0.920 at tt and from 1.085 to 1.082 at ss, map_offset_mean from -0.741 to -0.736 and from -0.822 to -0.819 (0.912 and -0.734 at tt with the centres counted from 100 ps). The band centres are counted from 250 ps after each step, as the DCO bench's bands are (see the notes on the DCO bench). At ff the bench gave margin_pct 29.41 % at 6.50 GHz, sar_margin_pct 29.41 %, map_error_bands 0.533 (mean -0.220), centre_offset 0.040, one open edge (code 15 still locks at 16 GHz, where the search stops), no loaded failures and no divide-by-3 step in the ratio scan, as before the cuts (notes on the ILFD's replica bias and on its divide-by-3 lock).

The model bench calls the same free-running and lock-range runs, unchanged, and its ILFD measurements took 259 s of wall time at tt in the same run as the DCO's 210 s (233 s in the last recorded run before the cuts, at a lighter load). The CPU time of the ILFD's own runs varies with the load on the machine (the lock ranges took 158 s before and 203 s after at ss, on the same decks), so the cut is the band table's: 64 band ends in two decks replaced by 32 centres in one, beside the rest.

Earlier runs, before the band centres, at a lighter load:

| corner | wall time | CPU time | band table (wall) | free-running | lock ranges | divider check | ratio scan |
|---|---|---|---|---|---|---|---|
| tt | 6.9 min | 9.5 min | 182 s | 16 s | 157 s | 39 s | 21 s |
| ss | 8.1 min | 11.0 min | 202 s | 22 s | 190 s | 39 s | 35 s |
| ff | 6.4 min | 8.9 min | 180 s | 21 s | 129 s | 26 s | 24 s |

The plan gave the bench about 4 core-minutes a corner when these runs were made. The ILFD's own runs took 3.3 to 4.8 of them at a light load, all at a 2 ps maximum step. The free-running deck took 3.2 Newton iterations a time point, and device evaluation was 15.7 s of its 17.0 s of analysis.

### Under the core pool

Every ngspice run of the benches now takes a core from a pool shared by the whole machine, so the benches never run more simulations than there are cores. Runs of `make run-bench COMMAND=build/tb/ilfd` in that setting, beside other benches (load average 5 to 12 on 8 cores), with `cpu_s` from the bench and the time points and Newton iterations from its decks:

| corner | commit | cpu_s | time points | Newton iterations |
|---|---|---|---|---|
| ss | a069901 | 271 | 289,277 | not reported |
| tt | a069901 | 268 | 253,604 | not reported |
| ss | 3c4fbc4 | 287 | 288,762 | 926,526 |
| tt | 3c4fbc4 | 309 | 253,174 | 838,545 |
| ff | 3c4fbc4 | 286 | 229,876 | 776,467 |

The bench takes 4.5 to 5.1 core-minutes a corner against the plan's 8. The same decks took about half the CPU time of the last three rows of the first table, and the CPU time of a point moved by up to a fifth between these runs alone, so the time points and iterations are the measure to compare.

The iterations of the run at tt, each deck kind weighted by its CPU time an iteration (0.22 ms for the ILFD's decks, 0.63 ms for the band centres and 1.47 ms for the divider check, from single decks at ss), put 57 % of the cost in the lock ranges at both scales, 18 % in the band centres with their ends deck, 11 % in the free-running runs, 8 % in the divider check and 6 % in the ratio scan. Commit 3c4fbc4 ends the band-centre windows 0.6 of a period after their four periods, as the DCO bench's band windows do, which saves about 400 time points, and moves map_error_bands by less than 0.0004 band. Every lock range and every other figure was the same as at commit a069901, at ss and at tt:

| figure | ss | tt | ff, 3c4fbc4 |
|---|---|---|---|
| margin_pct (input, GHz) | 28.22 (6.46) | 29.55 (7.90) | 29.42 (6.50) |
| sar_margin_pct | 28.66 | 29.05 | 29.42 |
| margin_wire2_pct (input, GHz) | 25.68 (8.00) | 29.57 (7.82) | 29.23 (6.87) |
| sar_margin_wire2_pct | 25.68 | 31.00 | 26.86 |
| map_error_bands, map_offset_mean | 0.993, -0.802 | 0.898, -0.838 | 0.742, -0.202 |
| centre_offset | 0.082 | 0.039 | 0.040 |
| open_edge_codes, loaded_failures | 0, 0 | 0, 0 | 1, 0 |
| divide3_low_ghz, divide3_high_ghz | 7.393, 8.009 | 7.648, 8.285 | 7.480, 7.480 |

No cut of the lock ranges was taken. Their probes are the search, each locks or not on the numerical detail of its run (see Step size), and a change to the lock decks moves edges by a probe. A looser tolerance was tried on the first 8.8 ns of the free-running deck at ss: `reltol` 2e-3 gave 13,553 Newton iterations against 13,644, `abstol` 1e-10 12,281, and `abstol` 1e-10 with `vntol` 1e-5 11,564, 15 % fewer for the same 4,435 points. It was not taken, because a current tolerance of 100 pA loosens the coupling-capacitor gates, which only their bias network holds, and an edge of the lock ranges moves on far less numerical detail than that. The band centres' 250 ps of settling stays as well. From the band-centre deck of the DCO bench's settling study at ss (notes on the DCO bench), 200 ps would read them up to 67 ppm off instead of 63 and save about 1 % of the bench.

## Step size

A larger step was tried on the ILFD's decks and dropped. On the free-running deck at tt a 3 ps maximum step read the codes 0.007 to 0.05 % low and a 4 ps step 0.02 to 0.11 % low, against 2 ps, at two thirds and half the time points. With 3 ps the whole bench at tt (207 s of wall time, 298 s of CPU) moved the low lock-range edge of codes 10 to 15 down by one probe of the search (4.66 to 4.49 GHz for code 10) and the high edge of code 0 from 5.42 to 5.32 GHz, so margin_pct read 29.55 % instead of 27.85 % and map_error_bands 1.28 instead of 0.92. A probe near an edge locks or not on the numerical detail of its run, so every ILFD deck keeps 2 ps.

## Hazards met

- The coupling capacitors start uncharged under `uic`, so the footer and header gates sat near 0 V and took about 3 ns to reach their bias, with stage one starved almost to a stop meanwhile. Every deck now sets the gates to the bias of a 100 ps run of the bias branch, and inj to its average (VDD stopped, half of it running).
- A first divider check repeated the lock-range edges themselves with the whole divider. At ss code 15 did not lock at 5.30 GHz, its last locked low probe, after a step from 7.79 GHz, while it had locked there in the search when reached from another step. An edge is only known to the search's resolution and depends on the step that reaches it, so the check now uses the SAR's design target points (5 % either side of the lowest and highest channels), which are far inside every range.
