# DCO bench

The dco bench (`build/tb/dco`, from `tb/dco/dco.cpp` and the measurement functions in `tb/bench/dco.cpp`) runs the DCO with its output loaded by the ILFD at code 8, the DCC's input stage and 1 fF of wire times `wire`. The ILFD output carries the divider's measured clock input (0.23 fF) in place of the tspc_div, because the DCO does not see the divider through the ILFD. Every code bit comes through 1 kOhm with 20 ps edges. The decks are `tb/dco/sweep.sp`, `tb/dco/isf.sp` and `tb/dco/noise.sp`, and the program fills in the corner, the codes and the kicks.

## Method

Each code gets a window in one transient that steps the code, so the ring keeps running from one code to the next. A window is a settling time for the code lines and the ILFD, then the periods that the code needs, counted from the first output edge of either polarity after the settling time. The end codes are run first, and the other windows are sized from them, because the period is close to linear in the number of units that are on. One ends deck at the corner's own wire scale sizes the band tables at both scales. Counting can start half a period after the settling time, so a window holds 4.5 or 10.5 periods at its guessed frequency and a tail beyond them: 0.6 of a period in the band, band-centre and ends decks, where the guess missed by at most 0.5 % at tt, ss and ff, and 0.75 in the fine deck.

| run | codes | settling time (ps) | periods a code |
|---|---|---|---|
| ends | (0, 0) and (31, 255) | 100 | 4 |
| bands, at the corner's wire scale and at twice it, one deck each side by side | every band at fine 0 and 255 | 250 | 4 |
| fine, two decks side by side | at the band holding 8.0 GHz: 0, every single bit, every carry code 2^k - 1, 255, the code for 8.0 GHz, and fine 0 of the next band | 100 | 10 |
| band centres, for the ilfd bench | every band at fine 128 | 250 | 4 |

The period of a window is the mean of its three-period spans, taken over an even number of consecutive starting edges (`pattern_free_period`). This cancels the ILFD's load pattern whether it repeats every two or every three cycles (see below), so four periods do the work that six did when they were counted end to end. A window that holds fewer periods than its code needs comes back with a rough frequency from the edges it has, and every such code is measured again in a second deck of its own, sized from that frequency. Only a miswired bank does this.

All 256 fine codes do not fit the time budget, so the fine run measures the 17 codes that fix the DNL of a bank of equal units. A step from code 2^k - 1 to 2^k is the worst step with k trailing ones, and every other step with k trailing ones differs from it only by the lines' interaction, which the fitted table checks. The DNL is measured in periods, because the period of the ring is linear in its capacitance. The fine table for the model has one weight a bit and a square term, fitted to all measured codes, and `fine_table_fit_lsb` gives its worst miss. W is 255 times the period step from fine 0 of the band to fine 0 of the next band, over the period step across the band's own 255 codes. K_fine is the square of 8.0 GHz times the period step of one code.

`make dco-all-fine CORNER=tt RUN=...` runs the bench with every fine code in place of the phase noise, to check the carry method. At tt (band 24) the worst of all 255 steps was 0.33 LSB, at code 128, with an rms of 0.08 LSB, and the fitted table from the 17 codes lay within 0.31 LSB of every code. The carry method in the same run gave 0.17 LSB. The two disagree only by the scatter of one frequency measure (about 7e-5, or 0.3 LSB). That run was made with 12 periods a fine code counted end to end, and took 18 min 32 s of wall time and 35 min 37 s of CPU.

## The DCC's input stage

The DCO's output drives the DCC's 4-fin input inverter, whose output drives the first 8-fin edge driver and its node's varactors. The rest of the DCC (the other edge drivers and varactor banks, the code lines and the output stages) sits behind them. The bench copies those two inverters, the varactors on the driver's output with their lines tied to VSS, and their wire loads from the corner's netlist (`ilfd::input_stages`), and loads the DCO with them instead of the whole DCC, which has 68 devices against the DCO's 103 and the ILFD's 49.

With the DCC of 1-fin and 2-fin stages, one fine deck of the tt run before the cuts (nine codes of band 24, with the whole DCC at code 16) was run again by hand with the same windows and the copied stages in place of the DCC. The nine frequencies moved by 0.15 to 0.63 ppm, far below the scatter of a window (tens of ppm), and the deck took 57 s of CPU against 89 s for the same deck with the whole DCC. With the present DCC, the ff ends deck read its two codes within 2.6 ppm of the whole DCC at code 16. The varactors came into the copy when the DCC's stages grew, because without them every deck at ff lost convergence at the 2 ps step (notes on the DCO decks at ff).

## Figures

| figure | meaning |
|---|---|
| f_min_ghz, f_max_ghz | lowest and highest frequency of the band table |
| overlap_pct, overlap_worst_band | worst overlap of adjacent bands in percent of the coarse step, and the lower band of that pair |
| band_8ghz, fine_8ghz, f_8ghz_ghz | band and code found for 8.0 GHz, and the frequency measured there |
| band_step_codes | W measured at the 8.0 GHz band |
| fine_dnl_lsb, fine_table_fit_lsb | worst carry DNL, and the worst miss of the fitted table |
| kfine_mhz | K_fine at 8.0 GHz |
| dco_power_mw | DCO supply alone at the 8.0 GHz code, code drivers and output buffer included |
| l100khz_dbc, l1mhz_dbc, flicker_corner_mhz | phase noise estimate at 8.0 GHz (see the notes on the DCO's phase noise) |
| f_min_wire2_ghz, f_max_wire2_ghz, overlap_wire2_pct, overlap_wire2_worst_band | the same from the band table with every wire load doubled |
| bands_seconds, bands_wire2_seconds, fine_seconds, noise_seconds | wall time of each stage, the band stages without the ends deck |
| cpu_s | user and system time of the bench and every ngspice run |

Every deck prints its time points and Newton iterations (`rusage`) before its end, and the bench adds them up over the decks of the run in a comment line (`# ngspice work`). These counts do not depend on the load of the machine, as the CPU time does.

A failed transient, a missing file, a window still short in its second deck or a missing band for 8.0 GHz ends the bench with a non-zero exit, after the figures already measured.

## Doubled wire loads

The `_wire2` rows judge the range and the overlap with every wire load doubled, which stands in for layout on a kit that draws no analog block. The bench therefore measures the band table a second time, from a copy of the corner's header with `wire` = 2 in a run folder of its own (`bench::with_wire`), with the same settling time and periods and with windows sized from the same ends deck at the corner's own scale. The doubled wire moves the ends by less than 0.05 %, far inside the windows' tail. The two band tables run side by side in one deck each, and the fine and noise stages start when both are done, so the bench never runs more than two simulations at once. Nothing else is measured at wire = 2, since no other figure of this bench has a `_wire2` row. `--no-wire2` leaves the second table out and splits the band table into two decks again, as the model bench still does.

Runs of `make run-bench COMMAND=build/tb/dco` at each corner, schematic:

| corner | f_min_ghz | f_max_ghz | overlap_pct (band) | f_min_wire2_ghz | f_max_wire2_ghz | overlap_wire2_pct (band) |
|---|---|---|---|---|---|---|
| tt | 4.12469 | 11.2724 | 42.54 (0) | 4.12347 | 11.2643 | 42.75 (0) |
| ss | 3.55218 | 8.68497 | 42.56 (0) | 3.55104 | 8.67859 | 42.58 (0) |
| ff | 4.46489 | 14.2635 | 42.78 (2) | 4.46416 | 14.2571 | 42.85 (0) |

Doubling the wire lowers both ends of the range by 0.02 to 0.07 %, and every `_wire2` row keeps the margin of its own row. The other figures of the same runs were band 24, 30 and 20 at fine 159, 97 and 174 for 8.0 GHz (tt, ss, ff), W 180.04, 179.95 and 180.05 codes, fine_dnl_lsb 0.099, 0.080 and 0.078, fine_table_fit_lsb 0.070, 0.050 and 0.047, kfine_mhz 1.6956, 1.8630 and 1.6862, dco_power_mw 3.462, 2.239 and 5.436, and l1mhz_dbc -89.82, -88.14 and -91.26.

The second table adds 35,149 time points at tt to the 64,043 of the transient decks at the corner's own scale (55 %), 40,134 to 68,875 at ss (58 %) and 32,345 to 61,275 at ff (53 %), and about as much CPU. The band stage's longest chain grows from one half of one table to a whole table, so the wall time grows by about half the band stage. At tt, both with the DCC input stage copied without its varactors, the bench took 3 min 10 s of wall time and 5 min 55 s of CPU without the second table (load average 4 to 8) and 5 min 10 s and 9 min 49 s with it (load average 7 to 8). Running each table in two decks, four simulations at once, would keep the wall time of the bench without the second table at the same CPU.

## The ILFD's load pattern

The ILFD at its fixed code loads the DCO's output unequally on alternate cycles, and the buffer passes some of that back to the ring. At tt in band 3 the period alternated by 0.15 ps of 231 ps where the ILFD divided by 2, and at ss in the 8 GHz band it repeated every three cycles (about 0.1 ps) where the ILFD locked as a divide-by-3. Windows of odd or uneven period counts then read frequencies off by up to 1e-3, and the first ss run gave a carry DNL of 0.57 LSB from measurement scatter alone. The bench first counted periods in multiples of 6, which cancels both patterns, and now averages three-period spans as described above, which cancels them with fewer periods. The phase noise transients take the kicked run against a run without kicks, so the pattern cancels there too.

Where the ILFD does not lock to the DCO (near 8 GHz at tt, for instance), its load beats slowly against the ring, and a window reads a frequency that depends on where it falls in that beat. The same code then reads differently by tens of ppm from one window to the next, which sets the scatter of the DNL and of W.

## Settling after a code step

The ILFD and the band lines take longer than the 100 ps that the bench first allowed to settle after a code step. A step between fine 0 and 255 (4.6 % in frequency) disturbs the ILFD most, and a step of the band4 line, whose driver has the largest input, settles last. Every band window of one ss deck was run with twelve periods (a copy of the bench with a longer window, stopped after its band decks), and each window's frequency from its last eight periods was taken as its settled value. Against that value:

| counted from (ps after the step) | four periods from either edge, worst (ppm) | rms (ppm) | six periods from a rising edge, worst (ppm) | rms (ppm) |
|---|---|---|---|---|
| 100 | 452 | 124 | 450 | 114 |
| 150 | 142 | 41 | 127 | 33 |
| 200 | 142 | 24 | 67 | 19 |
| 250 | 109 | 21 | 53 | 13 |
| 300 | 66 | 18 | 42 | 12 |

The band windows therefore settle for 250 ps, and read every band end about five times closer to its settled value than the six periods from 100 ps that the bench used before. The residue of about 20 ppm is the ILFD's beat, which the settled values carry too. A fine step moves the frequency by at most 2.7 %, and the fine windows of the tt and ss runs before the cuts read the same, within 30 ppm, counted from 100, 200 or 300 ps, so the fine deck keeps 100 ps.

The settling time is set by how far the frequency steps, not by the code lines. A band deck of the bench at commit a069901 was run again at ss with fourteen periods a window (the same codes, loads and edges), and each window was read as the bench reads it, four periods from the first edge after the settling time, against its last eight periods. The worst error, by the step before the window:

| step before the window | windows | 100 ps (ppm) | 150 ps | 200 ps | 250 ps |
|---|---|---|---|---|---|
| fine 0 to 255 in one band (+2.6 to +6.5 %) | 32 | 362 | 138 | 78 | 57 |
| next band at fine 0, band0 the highest line switched (-0.8 to -1.8 %) | 16 | 161 | 65 | 36 | 14 |
| the same, band1 the highest | 8 | 245 | 38 | 42 | 40 |
| the same, band2 the highest | 4 | 99 | 27 | 18 | 8 |
| the same, band3 the highest | 2 | 198 | 18 | 18 | 4 |
| the same, band4 switched | 1 | 1,337 | 475 | 475 | 8 |
| every window, rms | 63 | 207 | 68 | 63 | 15 |

The band centres' steps (every band at fine 128, +1.9 to +4.4 %, so the fine lines stay) read 286 ppm off at 100 ps even where only band0, whose input is 34 fins, had switched, and 76, 67 and 63 ppm worst (33, 20 and 18 rms) at 150, 200 and 250 ps, with band4's step 3,841 ppm off until 150 ps. A settling time for each window from the lines it switches would save at most 100 ps on the 31 band steps, about 4 % of a band deck, and read those windows up to 65 ppm off instead of 14, so every band window keeps 250 ps.

The first version of the cuts counted the band windows from 100 ps. At ss it read band 16 at fine 0 (all five band lines stepping) 0.24 % low, because its first period ended 345 ps after the step, 1.5 % long.

On the waveforms of the tt run before the cuts, counting from 130 ps instead of 100 ps after each step moved single band frequencies by up to 1.6e-4, and the worst overlap from 40.1 % (bands 2 and 3) to 42.1 % (bands 3 and 4). The worst overlap of that version therefore carried a scatter of about 2 points, and the band that holds it can change from run to run. Every overlap stays near 40 to 45 %, against the specification's 15 %.

## Noise plots

A `.noise` with a summary leaves its summary plot current, so a `wrdata` of the device contributions right after it found no vectors and wrote no file. The deck now selects the spectrum plot by name (noise1, noise3 and so on) before each `wrdata`, and the bench fails on a missing file. Only 1 MHz and 1 GHz of each spectrum are read, so each analysis runs at those two frequencies alone, and the 36 bias points are split over two decks side by side.

## Coarse-order fault

With `tests/faults/dco-coarse-order.patch` applied to a copy, the bench at tt ran 22 of the 64 band windows again in decks of their own (2 and 20 in the two halves), found f_min and f_max unchanged (4.129 and 11.30 GHz) and an overlap of -124.2 % (bands 29 and 30), and ended with every figure printed and a zero exit after 4 min 8 s of wall time and 7 min 2 s of CPU, so dco_overlap fails on its figure. Before the cuts the same fault ran one whole band deck again with long windows, read -124.7 % (bands 13 and 14) and took 8 min 41 s of wall time and 12 min 24 s of CPU.

With the second band table, the bench at tt with the fault ran 22 windows again at wire = 1 and 23 at wire = 2, each set in one deck, read -124.19 % at wire = 1 and -124.18 % at wire = 2 (both at bands 29 and 30), and ended with a zero exit after 7 min 29 s of wall time and 14 min 2 s of CPU (load average about 10). The fault therefore fails dco_overlap and dco_overlap_wire2 together, and it costs twice what it did, at every corner where signoff runs it.

At commit 3c4fbc4 (`make run-bench COMMAND=build/tb/dco CORNER=tt` in a copy of the tree with the patch applied) the fault ran 24 windows again at each wire scale, read -124.20 % at wire = 1 and -124.18 % at wire = 2 (bands 29 and 30), f_min 4.129 GHz and f_max 11.30 GHz, and ended with every figure printed and a zero exit. It took 413 s of CPU and 243 s of wall time for 125,882 time points and 454,778 Newton iterations, 31 % more points than the bench without the fault at the same corner, so dco_overlap and dco_overlap_wire2 fail on their figures.

## Cuts tried and dropped

Each was tried at tt on the waveforms or decks of the runs below unless its row names another corner.

| cut | result |
|---|---|
| the kicked noise transient alone, its unkicked edges extrapolated from the edges before the first kick | the eight edges before the first kick, in the ring's start-up, read the period 9.4e-5 long, which moved every kick's step (0.10 ps rms) by 0.01 to 0.08 ps (0.035 ps rms), so the run without kicks stays |
| kicks two periods apart instead of three, which shortens both noise transients by a third | the steps read from the one edge between 1.2 and 2 periods after each kick differed from the full reading by 0.019 ps rms, and 7 of 36 kicks had no such edge |
| `reltol` 2e-3 on a fine deck, for fewer Newton iterations | 30,770 iterations against 31,476 for the same 8,514 points |
| `rshunt` of 1 TOhm on the noise deck, which removes the gmin stepping of each bias point | the same densities within 4e-6 and no shorter run |
| a settling time for each band window from the lines that its step switches, or 200 ps for every window | see Settling after a code step: about 4 % of a band deck saved, at errors up to 65 ppm (or 78 ppm at 200 ps) against 57 ppm |
| fine windows of 4, 6 or 8 periods, read from the fine decks of the ff and tt runs at commit a069901 | carry DNL 0.28, 0.24 and 0.080 LSB at ff and 0.20, 0.18 and 0.12 LSB at tt, against 0.078 and 0.099 LSB from the bench's 10 periods, and the fitted table's worst miss up to 0.18 LSB, so the fine deck keeps 10 periods |
| the fine deck's windows ending 0.6 of a period after their count, as the band windows now do (ff) | 180 time points fewer, but the windows fell elsewhere in the ILFD's beat and the carry DNL read 0.204 LSB and the table's miss 0.081 LSB, against 0.078 and 0.047 LSB, so the fine deck keeps 0.75 |
| `abstol` 1e-10 and `vntol` 1e-5 (ff, the ends deck) | 4,800 Newton iterations against 5,077 for the same 1,424 points, 5.5 % fewer. Not taken, because the saving is small and a current tolerance of 100 pA loosens every node that only a bias network holds |

## Step size

A 4 ps maximum step read every band low, by 0.1 % at 4 GHz and 0.5 % at 11 GHz (tt, against 2 ps), so the bench keeps 2 ps, which is 44 steps a cycle at the top of the tt range. Nearly every time point of the band decks is at that maximum step (20,681 points over 41.0 ns in one tt deck), so the cost of a deck is its simulated time.

## Run time

The cost is device evaluation, about 3.7 Newton iterations a time point (8,515 points of one fine deck took 31,476 iterations, 30.7 s of its 33.5 s in device evaluation). Runs through `make run-bench`, one bench at a time, on a machine shared with other runs (load average 5 to 8 on 8 cores, which moves the CPU time of a point by about a third from run to run), with the wall and CPU time from `/usr/bin/time -v`:

| corner | version | wall time | CPU time | time points (ends, bands, fine, the two noise transients) |
|---|---|---|---|---|
| tt | six periods a band and twelve a fine code counted end to end from 100 ps, whole DCC | 7 min 33 s | 12 min 53 s | 2,066, 43,664, 16,851, 15,209 |
| tt | four periods a band and ten a fine code from 100 ps, DCC input stage | 3 min 35 s | 5 min 56 s | 1,412, 29,099, 13,702, 15,209 |
| tt | as above, band windows from 250 ps | 3 min 56 s | 7 min 13 s | 1,412, 33,898, 13,688, 15,211 |
| ss | six and twelve periods from 100 ps, whole DCC | 4 min 46 s | 8 min 47 s | 2,066, 51,524, 16,676, 15,210 |
| ss | four and ten periods from 100 ps, DCC input stage | 2 min 44 s | 5 min 9 s | 1,411, 34,072, 13,548, 15,212 |
| ss | as above, band windows from 250 ps | 3 min 37 s | 6 min 33 s | 1,411, 38,872, 13,550, 15,210 |
| ff | band windows from 250 ps (load average 4) | 2 min 36 s | 4 min 44 s | 1,415, 31,095, 13,725, 15,211 |
| tt | band tables at wire = 1 and 2 side by side, DCC input stage of 4 fins with its varactors (load average 9 to 12) | 6 min 11 s | 11 min 48 s | 1,412 + 1,412, 33,732 + 33,737, 13,688, 15,211 |
| ss | as above (load average 10) | 5 min 20 s | 10 min 23 s | 1,411 + 1,411, 38,704 + 38,723, 13,550, 15,210 |
| ff | as above (load average 8 to 10) | 6 min 29 s | 12 min 11 s | 1,415 + 1,415, 30,926 + 30,930, 13,723, 15,211 |

The last three rows are the bench with both band tables before the cuts of commit 3c4fbc4 (see Cost under the core pool), with the points at wire = 1 and 2 added. The machine was loaded more heavily than for the rows above, so their times per point are longer, and the rows before them are the bench before the second band table. At ff, before the second band table, it gave f_min_ghz 4.4649, f_max_ghz 14.263, overlap_pct 42.90 (band 1), band 20 at fine 174 for 8.0 GHz (7.99920 GHz), band_step_codes 179.99, fine_dnl_lsb 0.109, fine_table_fit_lsb 0.063, kfine_mhz 1.6866, dco_power_mw 5.434, l100khz_dbc -62.98, l1mhz_dbc -91.38 and flicker_corner_mhz 1.916, the ff figures of the Results table in the project overview within their scatter, except the worst overlap, which rose from 39.5 % for the reason below. It simulates 19 % fewer time points than before at ss and 17 % fewer at tt, and the DCC's input stage makes each point about a third cheaper. The noise estimate's `.noise` points took 50 s on one process before and 37 s after the cut to two frequencies, and now run on two.

Figures of the runs before and after those cuts:

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| f_min_ghz | 4.12471 | 4.12462 | 3.55223 | 3.55220 |
| f_max_ghz | 11.2720 | 11.2715 | 8.68509 | 8.68504 |
| overlap_pct (band) | 40.14 (2) | 42.64 (3) | 39.15 (4) | 42.64 (0) |
| band_8ghz, fine_8ghz | 24, 160 | 24, 159 | 30, 97 | 30, 97 |
| f_8ghz_ghz | 8.00104 | 7.99935 | 7.99977 | 7.99982 |
| band_step_codes | 180.19 | 180.03 | 180.14 | 179.96 |
| fine_dnl_lsb | 0.171 | 0.105 | 0.166 | 0.096 |
| fine_table_fit_lsb | 0.140 | 0.062 | 0.149 | 0.044 |
| kfine_mhz | 1.6956 | 1.6954 | 1.8624 | 1.8629 |
| dco_power_mw | 3.4611 | 3.4611 | 2.2381 | 2.2382 |
| l100khz_dbc | -61.81 | -61.84 | -60.97 | -60.97 |
| l1mhz_dbc | -89.77 | -89.81 | -88.07 | -88.07 |
| flicker_corner_mhz | 1.406 | 1.411 | 0.847 | 0.846 |

The worst overlap rose by 2.5 and 3.5 points because the band ends are now read after the ILFD has settled. The ss deck with twelve periods a band gave a settled worst overlap of 42.71 % at band 0, against 42.64 % from the bench, and every overlap of the tt and ss runs now lies between 42.6 and 44.9 %, rising smoothly with the band. At tt the code for 8.0 GHz lies near half way between fine 159 and 160 (159.6 from the band ends before, 159.3 after), so it moved by one code, and the frequency and the noise estimate there moved with it.

Earlier runs, before the cuts, at a lighter load:

| corner | wall time | CPU time | run |
|---|---|---|---|
| tt | 6 min 35 s | 9 min 26 s | band decks split in halves of the code range |
| ss | 7 min 45 s | 14 min 14 s | band decks split at equal run time, fine deck in two |
| ff | 6 min 17 s | 10 min 49 s | as ss |
| tt, coarse-order fault | 8 min 41 s | 12 min 24 s | one band deck run again with long windows |
| ss, wire = 2 by hand (WIRE=2) | 5 min 14 s | 9 min 39 s | as ss |

The plan's budget was 3 core-minutes a corner when these runs were made. The bench took about twice that before the second band table and about three times that with it.

The model bench calls the same functions for its DCO figures. Run at tt from a clean copy of the project with these cuts (`make run-bench COMMAND=build/model/bench CORNER=tt`), its DCO measurements took 210 s of wall time (335 s in the last recorded run before the cuts) and gave band 24 at fine 159 for 8.0 GHz, W 180.03, K_fine 1.695 MHz a code and -89.81 dBc/Hz at 1 MHz, the figures of the dco bench at tt above.

## Cost under the core pool

Every ngspice run of the benches now takes a core from a pool shared by the whole machine, so the benches never run more simulations than there are cores. Runs of `make run-bench COMMAND=build/tb/dco` in that setting, beside other benches (load average 5 to 12 on 8 cores), with `cpu_s` from the bench and the time points and Newton iterations from its decks:

| corner | commit | cpu_s | time points: ends, bands at wire = 1 and 2, fine, ISF runs (total) | Newton iterations |
|---|---|---|---|---|
| ff | a069901 | 260 | 1,415 + 1,415, 30,926 + 30,930, 13,723, 15,211 (93,620) | not reported |
| tt | a069901 | 269 | 1,412 + 1,412, 33,732 + 33,737, 13,688, 15,211 (99,192) | not reported |
| ff | 3c4fbc4 with the fine deck's tail at 0.6 | 266 | 1,380, 30,219 + 30,216, 13,557, 15,211 (90,583) | 342,424 |
| ff | 3c4fbc4 | 321 | 1,380, 30,219 + 30,216, 13,723, 15,211 (90,749) | 343,051 |
| tt | 3c4fbc4 | 276 | 1,376, 32,931 + 32,931, 13,688, 15,211 (96,137) | 351,566 |
| ss | 3c4fbc4 | 288 | 1,376, 37,750 + 37,750, 13,550, 15,210 (105,636) | 372,331 |

The bench takes 4.6 to 5.4 core-minutes a corner against the plan's 8. The run at ff of commit a069901 simulated the same time points as the ff run in the table of the section above, which took 731 s of CPU before the pool, 2.8 times as much. Between the two ff runs of this table the CPU time of a point changed by a fifth. The time points and iterations do not depend on the load and are the measure to compare.

The bench at commit 3c4fbc4 simulates 3 % fewer time points at every corner. One ends deck at the corner's own scale sizes both band tables, and the band windows end 0.6 of a period after the periods that they count instead of 0.75. The rest of the work is the measurement itself. The band tables are 67 to 71 % of the points, and each window needs its 250 ps of settling and at least 4.5 periods, because a period free of the ILFD's two- and three-cycle patterns needs five edges of one polarity. The fine deck keeps 10 periods a code and its tail, the ISF runs keep their kicks three periods apart, and every deck keeps the 2 ps step (see Cuts tried and dropped, Settling after a code step and Step size). Apart from fine 0 and 255 of the 8.0 GHz band, which the fine deck measures again with the ten periods that its DNL needs, and the nanosecond before the first kick, which the two ISF runs share, no point is simulated twice.

The figures moved by the scatter of a window, far inside their margins:

| figure | tt, a069901 | tt, 3c4fbc4 | ff, a069901 | ff, 3c4fbc4 | ss, 3c4fbc4 |
|---|---|---|---|---|---|
| f_min_ghz | 4.12469 | 4.12469 | 4.46489 | 4.46489 | 3.55218 |
| f_max_ghz | 11.2724 | 11.2718 | 14.2635 | 14.2628 | 8.68536 |
| overlap_pct | 42.54 | 42.41 | 42.78 | 42.71 | 42.62 |
| f_min_wire2_ghz | 4.12347 | 4.12347 | 4.46416 | 4.46416 | 3.55104 |
| f_max_wire2_ghz | 11.2643 | 11.2642 | 14.2571 | 14.2551 | 8.67863 |
| overlap_wire2_pct | 42.75 | 42.63 | 42.85 | 42.74 | 42.66 |
| band_8ghz, fine_8ghz | 24, 159 | 24, 159 | 20, 174 | 20, 174 | 30, 97 |
| band_step_codes | 180.039 | 180.024 | 180.050 | 180.045 | 179.962 |
| fine_dnl_lsb | 0.099 | 0.101 | 0.078 | 0.078 | 0.089 |
| fine_table_fit_lsb | 0.070 | 0.072 | 0.047 | 0.043 | 0.054 |
| kfine_mhz | 1.69561 | 1.69563 | 1.68619 | 1.68625 | 1.86292 |
| dco_power_mw | 3.4625 | 3.4625 | 5.4359 | 5.4358 | 2.2392 |
| l1mhz_dbc | -89.82 | -89.82 | -91.26 | -91.26 | -88.14 |

The planted coarse-order fault reruns this bench at every corner with 31 % more time points (see Coarse-order fault). At tt it took 413 s of CPU against the bench's 276 s, so the bench and its fault together take about 11.5 core-minutes a corner.
