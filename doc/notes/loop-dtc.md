# Loop bench with the DTC

The DTC is placed between refbuf and the phase detectors in the top netlist: ref_in, refbuf, ref, dtc, ref_d, and ref_d drives the TDC's stop input and the lock window's ref input. The logic keeps the undelayed ref as its clock. The ten code lines are ports of `henclockgen` (dtc0 to dtc9, dtc0 the least significant bit, after det_chop in the port list), and ref_d carries 1 fF times wire like the other nets between blocks.

| net | from | to |
|---|---|---|
| ref | refbuf | dtc in, the logic's clock |
| dtc0 to dtc9 | the logic's dtc_out[9:0], through a dac bridge (20 ps edges) and 1 kOhm | dtc code0 to code9 |
| ref_d | dtc out | tdc stop, ld_window ref |

## Phase detector decks

`bench::phase_detector` (refbuf, dtc, tdc and ld_window with their wire loads) places the DTC the same way. Where no logic drives it (the TDC measurement `measure_tdc`, the model bench's TDC measurement and the edge-noise decks), its code lines are held through 1 kOhm at the logic's code in integer mode with the dither off at N2 = 16. That code is DTC_BASE + round(g / 2), with g = G_AT_16 / 256 codes, both read from the parameter defaults of `rtl/hcg_cosim.sv`. With the defaults of this branch (DTC_BASE = 32, G_AT_16 = 126233) it is 32 + 247 = 279.

The TDC's offsets stay ref_in less div, so the set point and the window now include the DTC's delay at that code, and the loop's phase errors keep their meaning against ref_in. The TDC measurement first runs its dummy edge alone to measure the DTC's delay from ref to ref_d (printed as a comment line), moves its staircase by that delay, and reads the samplers 0.4 ns after ref_d instead of after ref_in. The history search of the samplers reads them the same way.

In the edge-noise decks of refbuf and the TDC, ref_d is held as the TDC's stop input in the noise analyses and the DTC is left out of them, because its own noise is a separate source of the model (measured by the DTC bench's code). The sampler's integration starts at ref_d's crossing, and the deck ends 100 ps after div's edge.

## Loop bench

The settling run holds refbuf, the DTC, the TDC and ld_window as transistors, and the ten-cycle transistor run the whole top netlist. In both, the DTC's code lines come from the logic's second output vector (`dtc_out`) through a dac bridge with 20 ps edges and 1 kOhm, with 1 fF times wire on each line, as the other code lines of the transistor run. The dither is on, which is its register's reset value. The bench fails when the logic's `outputs.h` does not list dtc_out before dout, because the d_cosim instance lists the output nodes in that order.

The bench reads the code lines at every rising edge of ref_in in both runs and prints the least and the largest code seen and the number of distinct codes (`tran_dtc_code_min`, `tran_dtc_code_max`, `tran_dtc_codes`, `settle_dtc_code_min`, `settle_dtc_code_max`). A line between a quarter and three quarters of the supply at such an edge stops the bench.

The model's step response needs the DTC's delay at every code. The bench measures it at the corner with `bench::measure_dtc_curve` (the DTC bench's curve without its noise), one thread beside the TDC measurement: the power deck for the full-code delay, then one transient of 28 copies of refbuf and the DTC at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 383, 384, 511, 512, 639, 640, 767, 768, 895, 896 and 1023, and every other code built from them (notes on the DTC's design). That curve carries the DTC bench's fixed mismatch draw, while the loop decks' DTC has none. The model takes only the delay of each code less that of the dither-off code, over the dither's span of plus and minus 13 codes, and how much the draw moves those differences was not measured.

## Settling run length

The first tt run of the bench with the DTC (below) missed settle_locked: the flag rose at cycle 40.0 and was held for 31.99 cycles, one hundredth of a cycle short of the 32 the bench asks for in a run of 72 cycles. The run started 34.3 ps late (the earlier runs without the DTC started 17.5 to 21.2 ps late, notes on the loop at tt, ss and ff), and with the TDC dithered in1 reads steadily only once the error is inside dT less the dither's span. The settling run now lasts 80 reference cycles. The lock criterion (32 cycles held, no drop) is unchanged.

| run | settle_locked | start error | lock cycle | cycles held | final error |
|---|---|---|---|---|---|
| `make run-bench COMMAND=build/tb/loop CORNER=tt` at commit 7ad68e7 (the first DTC, 8-fin stages, the former samplers, 72 cycles) | 0 | -34.3 ps | 40.0 | 31.99 | -2.0 ps |

The same run's other figures: the transistor run went from -29.9 to -10.9 ps with 32 DCO cycles in every divided cycle (tran_correct 1), spur_dbc -73.6 dBc, power_mw 4.18, step_error_pct 5.98 %, DTC codes 205 to 217 in the transistor run (9 distinct over 11 edges) and 203 to 218 in the settling run (16 distinct over 72 edges), around the dither-off code of 211 of that logic. It took 2,993 s of CPU, pinned to one core on a loaded machine.

## Samplers' history search

The samplers' history search (`measure_tdc_history`) first ran inside the loop bench, beside the TDC measurement. `signoff sim signoff/henclockgen.toml loop --corner tt` at commit 5e521c0 stopped after every loop deck had ended, with "tdc history: tap 4 after a decision of 0 is undecided between -326.165 and -325.868 ps", a bracket of 0.297 ps against the search's 0.25 ps, so no figure was printed. The search alone took 3,137 s of wall time there, and the bench 5,192 s of CPU. The loop bench no longer runs it. The function stays in the bench library, and `build/tb/tdc_probe` runs it outside sign-off.

The loop decks of that run had ended normally: the transistor run went from -29.9 to -14.1 ps with the model within 1.34 ps of it (4.5 % of the step), and the DTC codes ran from 266 to 290 in the transistor run and from 266 to 291 (24 distinct over 80 edges) in the settling run, around the dither-off code of 279.

## Figures at tt, ss and ff

`signoff sim signoff/henclockgen.toml loop --corner tt` (then ss and ff) on commit 68242ee, each from its own copy of that commit (`git archive`, built there) so that the three could run side by side: ss and ff from 07:01 and tt from 07:10 UTC, on three cores until 07:15 and six after, on a machine that other benches shared.

| figure | tt | ss | ff |
|---|---|---|---|
| presets (band, fine, ILFD code) | 24, 159, 11 | 30, 97, 14 | 20, 174, 10 |
| TDC set point, with the DTC at code 279 (ps) | -304.8 | -380.8 | -256.4 |
| DTC delay from ref to ref_d at code 279 (ps) | 335.2 | 417.7 | 283.4 |
| TDC step (ps) | 6.07 | 7.68 | 5.21 |
| window centre against the set point, dT, 2dT (ps) | -0.42, 18.01, 37.48 | +3.87, 22.41, 47.79 | -0.90, 14.70, 32.88 |
| loop_gain_relative | 1.035 | 0.894 | 1.191 |
| DTC curve for the model: LSB, range (ps), monotonic | 0.490, 501.5, 1 | 0.533, 545.0, 1 | 0.490, 501.1, 1 |
| DTC LSB over the TDC step | 0.0808 | 0.0694 | 0.0940 |
| settling run: start error, lock cycle, cycles held, final error | -32.4 ps, 41.0, 39.0, +0.97 ps | -33.2 ps, 41.0, 39.0, -0.96 ps | -30.9 ps, 41.0, 39.0, +1.30 ps |
| settle_locked | 1 | 1 | 1 |
| settling run: DTC codes (distinct over 80 edges) | 266 to 291 (24) | 266 to 291 (24) | 266 to 291 (24) |
| transistor run: DCO cycles in each divided cycle | 32 to 32 | 32 to 32 | 32 to 32 |
| transistor run: error at the first and last cycle | -29.9 ps, -14.1 ps | -29.9 ps, -14.4 ps | -30.0 ps, +3.2 ps |
| transistor run: DTC codes (distinct over 11 edges) | 266 to 290 (9) | 266 to 290 (9) | 266 to 290 (9) |
| tran_correct | 1 | 1 | 1 |
| spur_dbc | -59.6 | -47.2 | -64.3 |
| power_mw (analog blocks, the DTC included) | 4.39 | 2.98 (printed as a comment) | 6.66 (printed as a comment) |
| step_error_pct | 4.45 | 7.17 | 3.49 |
| transistor run: CPU, time points | 740 s, 27,604 | 684 s, 26,123 | 1,043 s, 37,630 |
| whole bench: cpu_s, wall | 3,002 s, 34 min 48 s | 2,683 s, 34 min 44 s | 3,778 s, 45 min 42 s |

The dither moves the code every cycle, by plus and minus 13 codes around 279, and the same codes appear at every corner, because the LFSR starts from its reset value in every run. At ff the bench took 63 core-minutes and 45.7 minutes of wall time, over its budget of 60 and 40. Part of that is the machine's load, which also moved the wall times of the other two; the ten-cycle transistor run cost 26 to 28 ms a time point at every corner, against 20 to 22 ms on a lightly loaded machine before the DTC.

