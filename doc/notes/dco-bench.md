# DCO bench

The dco bench (`build/tb/dco`, from `tb/dco/dco.cpp` and the measurement functions in `tb/bench/dco.cpp`) runs the DCO with its output loaded by the ILFD at code 8, the DCC at code 16 and 1 fF of wire times `wire`. The ILFD output carries the divider's measured clock input (0.23 fF) in place of the tspc_div, because the DCO does not see the divider through the ILFD. Every code bit comes through 1 kOhm with 20 ps edges. The decks are `tb/dco/sweep.sp`, `tb/dco/isf.sp` and `tb/dco/noise.sp`, and the program fills in the corner, the codes and the kicks.

## Method

Each code gets a window in one transient that steps the code. A window is 100 ps for the code lines to settle, then whole periods of the output, counted from the first rising edge after the settle time. The end codes are run first, and the other windows are sized from them, because the period is close to linear in the number of units that are on. A window with too few periods makes the deck run again with every window sized for the slowest code, which only a miswired bank needs.

| run | codes | periods a code |
|---|---|---|
| ends | (0, 0) and (31, 255) | 6 |
| bands, two decks side by side, split at equal guessed run time | every band at fine 0 and 255 | 6 |
| fine, two decks side by side | at the band holding 8.0 GHz: 0, every single bit, every carry code 2^k - 1, 255, the code for 8.0 GHz, and fine 0 of the next band | 12 |

All 256 fine codes do not fit the time budget, so the fine run measures the 17 codes that fix the DNL of a bank of equal units. A step from code 2^k - 1 to 2^k is the worst step with k trailing ones, and every other step with k trailing ones differs from it only by the lines' interaction, which the fitted table checks. The DNL is measured in periods, because the period of the ring is linear in its capacitance. The fine table for the model has one weight a bit and a square term, fitted to all measured codes, and `fine_table_fit_lsb` gives its worst miss. W is 255 times the period step from fine 0 of the band to fine 0 of the next band, over the period step across the band's own 255 codes. K_fine is the square of 8.0 GHz times the period step of one code.

`make dco-all-fine CORNER=tt RUN=...` runs the bench with every fine code in place of the phase noise, to check the carry method. At tt (band 24) the worst of all 255 steps was 0.33 LSB, at code 128, with an rms of 0.08 LSB, and the fitted table from the 17 codes lay within 0.31 LSB of every code. The carry method in the same run gave 0.17 LSB. The two disagree only by the scatter of one frequency measure (about 7e-5, or 0.3 LSB). That run took 18 min 32 s of wall time and 35 min 37 s of CPU.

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

A failed transient, a missing file, a short window or a missing band for 8.0 GHz ends the bench with a non-zero exit, after the figures already measured.

## The ILFD's load pattern

The ILFD at its fixed code loads the DCO's output unequally on alternate cycles, and the buffer passes some of that back to the ring. At tt in band 3 the period alternated by 0.15 ps of 231 ps where the ILFD divided by 2, and at ss in the 8 GHz band it repeated every three cycles (about 0.1 ps) where the ILFD locked as a divide-by-3. Windows of odd or uneven period counts then read frequencies off by up to 1e-3, and the first ss run gave a carry DNL of 0.57 LSB from measurement scatter alone. The bench now counts periods in multiples of 6, which cancels both patterns. At tt this moved the worst overlap from 39.1 % to 40.1 % and the DNL from 0.20 to 0.11 LSB. The phase noise transients take the kicked run against a run without kicks, so the pattern cancels there too.

## Noise plots

A `.noise` with a summary leaves its summary plot current, so a `wrdata` of the device contributions right after it found no vectors and wrote no file. The deck now selects the spectrum plot by name (noise1, noise3 and so on) before each `wrdata`, and the bench fails on a missing file.

## Coarse-order fault

With `tests/faults/dco-coarse-order.patch` applied to a copy, the bench at tt ran one band deck again with long windows, found f_min and f_max unchanged (4.129 and 11.30 GHz) and an overlap of -124.7 % (bands 13 and 14), and ended with every figure printed and a zero exit, so dco_overlap fails on its figure.

## Step size

A 4 ps maximum step read every band low, by 0.1 % at 4 GHz and 0.5 % at 11 GHz (tt, against 2 ps), so the bench keeps 2 ps, which is 44 steps a cycle at the top of the tt range.

## Run time

| corner | wall time | CPU time | run |
|---|---|---|---|
| tt | 6 min 35 s | 9 min 26 s | band decks split in halves of the code range |
| ss | 7 min 45 s | 14 min 14 s | band decks split at equal run time, fine deck in two |
| ff | 6 min 17 s | 10 min 49 s | as ss |
| tt, coarse-order fault | 8 min 41 s | 12 min 24 s | one band deck run again with long windows |
| ss, wire = 2 | 5 min 14 s | 9 min 39 s | as ss |

The budget is 3 core-minutes a corner, so the bench costs three to five times its share. The cost is device evaluation at about 7 ms a time point for about 200 BSIM-CMG instances (the DCO with its 52 code-driver devices, the ILFD and the DCC), with about 51,000 points in the band decks at ss, 17,000 in the fine decks and 8,000 in each of the two phase noise transients. The ss run shared the machine with a load of about 6, which raised its time a point.
