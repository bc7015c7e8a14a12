# DTC design

The DTC (`spice/dtc.sp`) delays ref by a base delay plus code times an LSB. It is a chain of an input inverter, eight inverter stages loaded by the shared varactor unit, and an output inverter. Each unit has its gate on a stage output and its source and drain on a code line. A low line turns the unit on, so every code line is the inverse of its code bit through a buffer inside the DTC. With the line high the unit still adds its off capacitance, which is most of the base delay.

| port | direction | use |
|---|---|---|
| in | input | ref from refbuf |
| code0 to code9 | input | code from the logic's bridges, code0 the least significant bit, changed only on ref's falling edge |
| out | output | ref_d to the TDC's stop and the lock window's ref |
| VDD, VSS | supply | |

## Sizes

| part | size | reason |
|---|---|---|
| input inverter | 36 fins each side | a fanout of 4 into s1, and about the 64 fins of gate that ref drove in the 16 samplers before |
| stages s1 to s7 | 72 fins each side | the delay noise of the chain goes as its delay over its drive |
| stage s8 | 216 fins each side | a faster input for the output inverter, whose noise goes as the slope of s8 |
| output inverter | 144 fins each side | the 16 sampler clocks, the lock window and 1 fF of wire |
| units | 38 fins an LSB (34 for bits 0 to 2), 39,294 fins in all | range |
| code-line buffers | one fin for 32 unit fins, at least one | each line settles well within the 2 ns after ref falls |
| line decoupling | 36 fF to 2.96 pF, 6.03 pF in all, times cscale | one unit instance is 1/16 of what holds its line |

No node of the DTC lies between two series devices.

The DTC has 104 instances: 20 stage and buffer devices, 64 varactor instances and 20 line-buffer devices.

## Bit placement

Bits 3 to 9 are split evenly over all eight stages, 38 x 2^k / 8 fins a stage. Every such bit then sees the same mix of rising and falling stage edges, of input slews and of stage mismatch, and the delay depends on the total on-fin count of those bits, not on which bits supply it. A carry between split bits exchanges units on the same stages in the same proportion, so the position of a unit cannot make it negative.

Bits 0 to 2 are too small to split eight ways. They sit on the middle stages s3 to s6, each bit half on a rising and half on a falling stage output, because a unit on a falling output adds about half again the delay of one on a rising output. A fin on the middle stages weighs more than the eight-way average (s8 is three times as wide, so its units weigh less), and bits 0 to 2 therefore have 34 fins an LSB instead of 38.

Bits 7, 8 and 9 carry 8, 16 and 32 fins a stage more than binary (64, 128 and 256 fins in all). Each of them then exceeds the sum of the bits below it by 102 fins (2.7 LSB) instead of 38, so every carry at a multiple of 128 steps up by about 2.7 LSB against the mismatch of the 4,928 to 19,712 fins of the arriving bit. The cost is a gap of 1.7 LSB at those carries, which the DNL shows.

An on unit couples its stage's edge into its line, and the line's other units and its decoupling capacitor hold it. A line driven only by a buffer would bounce in proportion to the share of its units on the switching stage, which differs between a split bit (1/8) and an unsplit one. The decoupling capacitor of each line is sized so that one instance is 1/16 of the capacitance that holds its line (the units at about 0.15 fF a fin), the same share for every bit.

## Bench

`build/tb/dtc` (`tb/dtc/dtc.cpp`, `bench::measure_dtc` in `tb/bench/dtc.cpp`) runs once per corner. Every device of the DTC carries a threshold offset (delvtrand) of 30 mV over the square root of its fin count, drawn from the fixed seed 1 in device order, and every deck of the bench uses this one draw (`dtc_mm`). The corner's curve, noise and power run beside the curve at twice the wire scale.

The curve deck holds 28 copies of refbuf and the DTC, each from its own 100 Ohm on one ref_in source with a 30 ps edge, each with its own code sources (a DC level through 1 kOhm) and 1 fF times wire on ref and out. One rising edge reaches every copy at once, so every delay comes from the same time steps (1 ps maximum step, crossings interpolated). The copies are loaded by a bench gate of 32 nmos and 32 pmos fins, about the 16 sampler clocks. A 29th copy at full code drives the real `tdc` (stop input, div held low) and `ld_window` (ref input) with 1 fF times wire on each net, and its full-code delay less that of the bench-loaded copy (-0.006 to -0.023 ps) is added to every code, so the curve is the delay from ref_in to the output with the loop's load.

Simulated codes: 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, and 127, 128, 255, 256, 383, 384, 511, 512, 639, 640, 767, 768, 895, 896, 1023. They give the first carry of every bit and every carry of bits 7, 8 and 9 as simulated steps. Every other code is built: each segment of 128 codes runs between its two simulated ends (h x 128 and h x 128 + 127), with the shape inside it from the weights of bits 0 to 6 (code 2^k less code 0) stretched to the segment's span. The largest built less simulated delay over the simulated codes is printed (0.014 to 0.061 ps). `monotonic` is 1 only when every simulated step and every step of the built curve is positive. A later carry of a bit below 7 exchanges the same units as its first carry, with only more units of the split bits on, so it differs from the simulated first carry only by that load's effect on the slews, which the simulated carries of bits 7 to 9 show to be a few hundredths of a picosecond (1.165, 1.177, 1.180 and 1.167 ps at 128, 384, 640 and 896 at tt).

The noise is the method of the edge-noise estimate for refbuf and the TDC, applied to n0, s1 to s8 and out of the real-loaded copy at full code: at three bias points along each edge every net of the DTC is held at its transient voltage and `.noise` gives the noise current into the node at 1 MHz and 1 GHz, and an operating point at the crossing gives the node's current. The nodes' white and flicker parts are summed in power.

The power is the DTC's supply charge over one 4 ns period (ref rising and falling) at full code with the bench load, times VDD over the period. Code changes are not in it. A line that rises charges its units and its decoupling, 0.48 pF for bits 0 to 4 (which the dither moves) and 11.9 pF for all ten lines. The dither alone adds about 0.015 mW at tt, and a code whose every bit changed at random each cycle would add about 0.37 mW.

The bench prints the instance count of the `dtc` cell, and the LSB beside the TDC step that `measure_tdc` gives in the loop bench (6.27, 8.02 and 5.33 ps at tt, ss and ff), with their ratio as `lsb_over_tdc_step`.

## Figures

Sign-off's runs at commit 90b9e52, `signoff sim signoff/henclockgen.toml dtc --corner tt` (then ss and ff), one corner at a time on a loaded machine:

| figure | tt | ss | ff |
|---|---|---|---|
| range (ps) | 501.5 | 545.0 | 501.1 |
| LSB (ps) | 0.490 | 0.533 | 0.490 |
| monotonic | 1 | 1 | 1 |
| smallest simulated step (ps) | 0.315 | 0.342 | 0.329 |
| DNL, largest (LSB) | 1.41 | 1.38 | 1.45 |
| INL, largest (LSB) | 1.43 | 1.62 | 1.56 |
| bow after a line (ps) | 0.416 | 0.561 | 0.474 |
| bow after a parabola (ps) | 0.415 | 0.476 | 0.475 |
| noise at full code (fs) | 88.1 | 137.5 | 62.2 |
| power at full code (mW) | 0.473 | 0.358 | 0.696 |
| delay at code 0 (ps) | 222.8 | 299.1 | 167.1 |
| range at wire = 2 (ps) | 501.7 | 545.2 | 501.2 |
| LSB at wire = 2 (ps) | 0.490 | 0.533 | 0.490 |
| monotonic at wire = 2 | 1 | 1 | 1 |
| LSB over the TDC step | 0.0782 | 0.0664 | 0.0919 |
| cpu_s | 167.5 | 191.4 | 241.8 |
| wall time (s) | 85 | 97 | 123 |

The smallest simulated step is the carry at 63 to 64 at every corner and both wire scales. The carries at multiples of 128 step by 1.09 to 1.27 ps. The noise at ss is 8% under its row. Its largest parts are the falling outputs s2, s4 and s6 (58 to 60 fs each), then out (41 fs) and s8 (33 fs). The part that the model bench repeats (the corner's own curve, noise and power) took 94 s of CPU at ss in a run without the second wire scale (`make run-bench COMMAND="build/tb/dtc --no-wire2" CORNER=ss`, the same design).

## Open items

The power at full code is 0.47 mW at tt against the budget's 0.3 mW, and 0.70 mW at ff. It cannot come down at this noise: for a chain of loaded inverters the noise power goes as the delay over the drive and the supply power as the delay times the drive, so their product is fixed by the full-code delay (about 0.75 ns inside the DTC at tt). Meeting 150 fs at ss needed the drive that gives 0.47 mW at tt.

The LSB does not track the TDC step over corners: their ratio is 0.0782 at tt, 0.0664 at ss and 0.0919 at ff. The LSB itself moves by less than 9% (0.490, 0.533 and 0.490 ps), because it is the difference between the on and off capacitance of the units on slow edges, which grows where the transistors are fast (lower threshold, colder), while the TDC's step is a light stage's delay and follows the drive alone. The gain calibration's start from the tt LSB is therefore within 9% at every corner, and the ratio r must come from each corner's benches.

## Design failures met

Eight-fin stages (the TDC's) with 5 unit fins an LSB gave a range of 535 ps at tt and a noise estimate of 303 fs at full code. The run was `make run-bench COMMAND=build/tb/dtc CORNER=tt` at commit 4a58606, whose noise deck held nets of the deck's top level instead of the DTC's own (n0 rather than xd.n0), so every node but out read no noise. The deck with its holds corrected gave the 303 fs. The bench now names the DTC's nets, and the stages became wide.

With 36 fins an LSB for bits 0 to 2 (38 for the others) the carry at 7 to 8 was 0.34 ps (0.67 LSB) at tt, because a fin on the middle stages outweighs the eight-way average (`make run-bench COMMAND="build/tb/dtc --no-wire2"`, worktree after commit 4a58606). With 34 fins it was 0.54 ps, and 0.40 ps once s8 was made three times as wide.

Bit 0 alone on the rising output s5 weighed 0.79 LSB (0.41 ps against an LSB of 0.53 ps at tt, 40-fin stages, worktree after commit 4a58606), because a unit on a rising output adds less delay than the average of the eight stages. Bits 0 to 2 are now each half on a rising and half on a falling output.

With the input inverter removed and a small first output inverter (8 fins, o1) after s8, the current of o1 at its crossing on the slow s8 edge was 69 uA, and its noise estimate was 194 fs at tt and 338 fs at ss (`make run-bench COMMAND="build/tb/dtc --no-wire2"`, worktree after commit 4a58606). The output is now one wide inverter driven by a twice-as-wide s8.

With 80-fin stages and a 48-fin output inverter (s8 as the others) the noise at ss was 152 fs, of which out was 79 fs (same command, worktree after commit 4a58606). With s8 twice as wide as the others and a 144-fin output inverter it was 143.3 fs, of which out was 53 fs, within 5% of the row (sign-off's run at ss on commit bd9b11c). s8 is now three times as wide as the others.
