# Operating point of the DCO noise deck

The noise deck holds the three ring nodes at voltages sampled from the impulse-sensitivity transient and runs an operating point and `.noise` at each of 36 bias points, 18 in each of two decks (notes on the DCO phase noise). With the ring nodes held, every other node is driven: the code lines by their drivers, stack by the enable device and out_bar and out by the buffer. The operating point has exactly one solution.

## Failure

In the wire-load table run (commit 856a9d0) the model bench stopped at ff with wire = 2 in its first noise deck. At bias point 0 (ring nodes at 0.0136, 0.4552 and 0.6661 V, band 20, fine 176) ngspice reported a singular matrix at inner nodes of varactor units. Dynamic gmin stepping, true gmin stepping, source stepping and the transient op all failed and left every node at NaN, and the noise analysis was aborted. The bench ran the deck again at a 1 ps step because the log held "timestep too small", which cannot help an operating point, and then stopped. The failed analysis also shifted the plot names, so the later points of that deck wrote no spectra.

The failure was reproduced with that run's deck cut down to bias point 0 (22 s of CPU), and then with the noise measurement alone through the bench library at ff with wire = 2, which wrote the same bias points.

## Cause

Every operating point starts with all nodes at 0 V, where every transistor is off. A node that only transistors drive is then tied to the rest of the deck by leakage alone. At 1 mV across it and 0 V on its gate, a one-fin nmos_lvt conducts 3.1 nS at tt, 43 nS at ss and 0.15 nS at ff, where the corner is at -40 C. The kit's models set RSHS and RSHD to zero, which BSIM-CMG raises to 1 mΩ, so each device ties its inner source and drain nodes to its terminals with 1,000 S. Against those entries the leakage is lost in rounding, and the factorization loses its pivots. The node names in the warnings are those inner nodes.

ngspice then falls back to dynamic gmin stepping. Rerun from the decks of the sign-off run (commit 3109bb2) and of the wire-load table run, every one of the 324 operating points needed it. At ff, 3 to 11 of the 36 points of a bench failed gmin stepping as well and were rescued by source stepping. At bias point 0 source stepping failed after gmin stepping had left NaN behind, although source stepping alone converged there. The same point with fine 174 converged, and the wire scale enters the operating point only through the sampled voltages and the code, because wire loads are capacitors. Which point fails is therefore a matter of chance, and ff, with the least leakage, fails most often. The DCC input-stage copy of the impulse-sensitivity decks is not in the noise deck, so it changed only the sampled voltages.

Where gmin stepping did converge, the result was not exact. Run as operating points alone, the same bias points left ring nodes up to 2.3 mV off their holds, although each ring node is tied to its hold by a 0 V source.

| decks (bench, corner, wire) | points failing gmin stepping | failed points | worst ring node offset |
|---|---|---|---|
| dco, tt, 1 | 4 | 0 | 3.9 uV |
| dco, ss, 1 | 1 | 0 | 1.0 uV |
| dco, ff, 1 | 3 | 0 | 0.23 mV |
| model, tt, 1 | 2 | 0 | 0.14 mV |
| model, ss, 1 | 1 | 0 | below 1 nV |
| model, ff, 1 | 11 | 0 | 0.31 mV |
| model, tt, 2 | 0 | 0 | 2.3 mV |
| model, ss, 2 | 1 | 0 | 34 uV |
| model, ff, 2 | 6 | 1 | 1.3 mV |

## Fix

The noise deck skips the plain Newton start and gmin stepping (`gminsteps=-1 noopiter` in its options) and reaches every operating point by source stepping, which follows the solution up from zero sources. The options sit in the noise deck only, and since the slow and cold crossing they also shunt every node by 10 GΩ (see the section on that crossing).

The noise analysis keeps no operating point, so the driver runs the same operating point just before each `.noise` and writes the offset of each ring node from its hold to `dco_noise_a_holds.txt` and `dco_noise_b_holds.txt`. The bench fails when a bias point is missing from those files, a line cannot be read, or an offset exceeds 1 uV.

The fixed decks, run on the 18 deck pairs of the table above, converged at all 324 points with no singular matrix and no gmin stepping, every ring node within 0.7 pV of its hold. A pair of decks took 6.3 to 8.9 s of CPU against 17 to 60 s before. The spectra with and without the extra operating point agree within 3e-9.

## Effect on the figures

The dco bench at ff with wire = 1 printed every figure of the sign-off run (commit 3109bb2) unchanged except the three noise figures. L(100 kHz) moved from -62.8512 to -62.8506 dBc/Hz, L(1 MHz) from -91.2632 to -91.2628 dBc/Hz and the flicker corner from 1.9388 to 1.9390 MHz, all from the ring nodes now sitting exactly at their holds. For the other runs the figures were recomputed from the spectra of both paths with each run's impulse sensitivity, read again from its transients (within 4e-6 of the printed values). L(f) moved by at most 0.001 dB at 100 kHz and 0.0006 dB at 1 MHz.

| decks (bench, corner, wire) | L(1 MHz) with gmin stepping (dBc/Hz) | L(1 MHz) with source stepping (dBc/Hz) |
|---|---|---|
| dco, tt, 1 | -89.8242 | -89.8242 |
| dco, ss, 1 | -88.1412 | -88.1412 |
| dco, ff, 1 | -91.2632 | -91.2628 |
| model, tt, 1 | -89.8193 | -89.8194 |
| model, ss, 1 | -88.1406 | -88.1406 |
| model, ff, 1 | -91.2579 | -91.2579 |
| model, tt, 2 | -89.9126 | -89.9132 |
| model, ss, 2 | -88.1653 | -88.1653 |
| model, ff, 2 | no value | -91.2329 |

## Runs

| run | corner, wire | wall time | CPU time | result |
|---|---|---|---|---|
| failing deck cut to bias point 0 | ff, 2 | 22 s | 22 s | op failed as in the table run |
| the 18 deck pairs as they were | all | | 306 s | as in the first table |
| the 18 deck pairs, fixed | all | | 70 s | 324 points held within 0.7 pV |
| noise measurement alone, fixed | ff, 2 | 57 s | 109 s | L(1 MHz) -91.2329 dBc/Hz |
| model bench, fixed | ff, 2 | 372 s | 893 s | ran to the end |
| dco bench, fixed | ff, 1 | 265 s | 526 s | as above |

The model bench at ff with wire = 2 printed bw_mhz = 5.854, peaking_db = 0.920, jitter_ps = 1.483 and lock_us = 17.45, with L(1 MHz) of -91.23 dBc/Hz at 7.99988 GHz.

## Slow and cold crossing

### Failure

At the crossing ss_cold (SS models, 0.665 V, -40 C, rscale and cscale 1.2) the dco bench at commit ff7277a stopped in its noise decks (`make bench-job JOB=dco:ss_cold RUNS=<folder> CROSSING=1`). Source stepping failed at 13 of the 36 bias points (3, 7, 8, 9, 12, 14 and 17 in the first deck, 19, 20, 22, 29, 30 and 34 in the second). In a copy of the first deck cut to bias points 0 to 3 and run with `set ngdebug`, source stepping at point 3 cut its step below 1e-7 at 3.865 % of the supplies. ngspice then tried the transient op, which reported singular matrices at inner nodes of varactor units, left every node but the held ones at NaN and ended with "timestep too small". That text made the bench run both decks again at a 1 ps maximum step, which cannot help an operating point, and the bench then stopped with ngspice's exit status 1 after 512 s of wall time and 896 s of CPU.

### Cause

Source stepping scales every source, the holds included, so on its way up every transistor is deep in subthreshold for a while. With SS models at -40 C the conductances there are smaller than at any other corner, and in the factorization they are lost against the 1,000 S of the inner resistors. The Newton steps at those levels are then made of rounding, and whether a point gets through depends on the pivot order that the earlier analyses of the deck left behind. Bias point 3 cut alone from the first deck converged in 0.4 s and 193 iterations, and after bias points 0 to 2 it failed as in the bench. A shunt of 0.1 nS on the diagonal of every node, far below every conductance of the final operating point, removed the failure at every point (see the table below), which places the trouble at the low source levels.

### Fix

The noise deck's options carry `rshunt=1e10`. ngspice then adds 0.1 nS to the diagonal of every node in each DC solve, the inner nodes of the devices included. The shunt is not in the complex matrix of the noise analysis, so it acts on the bias point only. The ring nodes stay exactly at their holds, and at ss_cold the largest shift was 1.6 µV at the code lines' one-fin input inverters (fine0_bar to fine2_bar), which are not in the noise path. The stack node moved by 0.5 µV at 68 mV, which is within the operating point's own convergence tolerance.

The shunt was chosen from the decks of the failing run, rerun by hand with each value on the same bias points.

| shunt | bias points at their operating point (of 36) | Newton iterations, both decks |
|---|---|---|
| none | 23 | 950,323 |
| 10 TΩ | 24 | 848,886 |
| 1 TΩ | 36 | 51,805 |
| 100 GΩ | 35 | 76,563 |
| 10 GΩ | 36 | 4,975 |
| 1 GΩ | 36 | 5,464 |

At 1 TΩ a second set of the 36 operating points, run without the noise analyses, lost one point, and at 100 GΩ the iterations still scattered from deck to deck, so the deck takes 10 GΩ, where every point goes through in about 70 iterations.

A failed noise deck is no longer run again at a shorter step, because the deck has no transient of its own.

### Effect on the figures

The noise decks of the runs below were run again by hand without the shunt, on the same bias points, and except at tt the figures were recomputed from both sets of spectra with each run's impulse sensitivity, which reproduces the printed figures within 7e-6 dB. At tt, ss, ff_hot and ss_fast_rc the spectra agree within 2e-8. At ff and ff_slow_rc the flicker term of nnand_ne at 1 GHz differs by 5e-4, which enters only as a small subtraction from the total, and L(f) moved by at most 2e-6 dB. At ss_cold the decks without the shunt failed at 13 points as above.

### Runs

Every run is the dco bench at commit 394cb21, the crossings with `make bench-job JOB=dco:<corner> RUNS=<folder> CROSSING=1` (wire = 1 only) and tt, ss and ff with `signoff sim signoff/henclockgen.toml dco --corner <corner>` (wire = 1 and 2), one run at a time on the shared machine. Every bias point held its ring nodes within 0.7 pV.

| corner | wall time (s) | cpu_s | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) | flicker corner (MHz) |
|---|---|---|---|---|---|
| ss_cold, before the fix (ff7277a) | 512 | 896 | no value | no value | no value |
| ss_cold | 300 | 169 | -60.5656 | -88.9808 | 1.944 |
| ff_hot | 94 | 177 | -64.1047 | -90.2468 | 0.529 |
| ss_fast_rc | 104 | 196 | -61.0712 | -88.1309 | 0.830 |
| ff_slow_rc | 104 | 186 | -62.8236 | -91.2410 | 1.947 |
| tt | 142 | 270 | -61.8208 | -89.8200 | 1.438 |
| ss | 143 | 271 | -61.0796 | -88.1406 | 0.830 |
| ff | 152 | 293 | -62.8431 | -91.2582 | 1.943 |

A second run at ss printed the same figures in 132 s (cpu_s 255). The model bench, which makes the same noise estimate on its own DCO measurement, ran through at ss_cold in 179 s (cpu_s 438, `make bench-job JOB=model:ss_cold RUNS=<folder> CROSSING=1` at commit 394cb21) with -88.9808 dBc/Hz at 1 MHz and a jitter_ps of 1.884. At tt the model bench (`signoff sim signoff/henclockgen.toml model --corner tt`, commit 69dcb5e, 143 s, cpu_s 407) printed -89.8191 dBc/Hz at 1 MHz and wrote the same noise records as the sign-off run of commit d08a461 to every digit (thermal_dbc_1mhz -93.68958457, flicker_corner_hz 1438055.002).
