# Loop decks at ff and the divider's series nodes

## Failure

At ff both whole-deck runs of the loop bench, the placement pass (9.25 ns) and the ten-cycle transistor run, stopped with "timestep too small" at the 2 ps maximum step, about 105 s into each run, and the bench library ran each one again whole at 1 ps. The transistor run then took 2,196 s and the whole bench 92 core-minutes, against 51 at tt. The 1 ps rerun also read the ring 0.07 % faster than the fine table, which was measured at 2 ps (notes on the loop's model agreement).

## Reproduction

The placement deck was written out with the ff presets of the clean-clone run (band 20, fine 174, ILFD code 10, the logic built for them) and run alone at 2 ps. It stopped at 3.679 ns after 43 s of CPU, on the divider's terminal count, with div rising through 0.28 V and every step before it at the full 2 ps. The accepted points up to there were consistent, and ngspice named no cause. With `set ngdebug` ngspice reported every node as NaN after the failing step, so no cut of the step could recover the run: the step fell to 2.5e-24 s with NaN in the solution. This is why cutting the step never helped in the earlier stops of this kind (notes on the loop's step control).

The stop is tied to the divider's edges and not to one block around it. The same deck without the TDC stopped earlier, at 1.706 ns on a falling div edge with the DCO still stopped. The whole transistor deck with the logic replaced by DC code sources ran through 5 ns at the default trtol, and stopped at 3.553 ns, again on a rising div edge, at `trtol=1`, which ngspice sets by itself in every deck that holds XSPICE devices. Whether a run stopped changed with small changes of the deck that moved its steps, so tt and ss running through did not show a margin there.

The ILFD lock-check deck of the bench (DCO, ILFD, divider and DCC, codes from DC sources) reproduced it in seconds when run for 40 ns instead of 5 ns. Four variants served for the narrowing below, three of which stopped before the fix:

| deck | result as built |
|---|---|
| DCO stopped, trtol 1 | stops at 5.571 ns |
| DCO running, trtol 1 | runs 40 ns |
| DCO stopped, default trtol | stops at 3.530 ns |
| DCO running, default trtol (the lock check, 40 ns) | stops at 11.461 ns |

## Cause

A node between two series devices of the divider holds almost no capacitance. An AC test of two series one-fin lvt devices at ff read 0.024 fF on their shared node with one or both off, which is their gate overlap alone (cgso and cgdo of 1.6e-10 F/m). The kit's device cards give a diffusion no capacitance of its own (cfs and cfd are zero and there is no junction capacitance), and the kit's own AOI22 cell carries no extracted capacitor on its stack nodes either. Every other node of the divider carries at least 0.15 fF of wire and the gates it drives.

The stops went away when the nmos stack nodes of all the divider's aoi22 gates received a capacitance. These gates make the counter's decrement (xdec1, xdec2), its load multiplexers (xm0 to xm2) and the half-period and phase logic (xg, xpn), and they all switch on the terminal count. No single one of them was enough.

## Fix

Every node between two series devices in the divider (the stacks of its gates and its TSPC and static flops, 64 nodes) carries 0.05 fF of diffusion to VSS, about twice the overlap it already holds. The wire loads and the devices are unchanged.

The divider's function is unchanged. The divider deck (`tb/tspc_div/divider.sp`, then `tb/tspc_div_tt.sp`) at tt before and after the fix gave the same ratios at N2 = 10 to 16 at 4 GHz and at the channel's own clock, the same count of clock edges from the release of sync to the first div edge, the same order of divq_i and divq_q (their lag within 0.0001 of a divided cycle), a duty cycle within 0.0004 and a clock input of 0.227 fF in both. The power of the block alone at 4 GHz rose from 15.0 to 16.0 uW at N2 = 16. That deck stops on its operating point at ff as built and after the fix, so it was run at tt only.

The divider is also in the ilfd bench (its lock checks), the model bench (its ILFD measurements through the shared ILFD bench code) and the ilfd-ratio target, whose figures could move by the divider's slightly slower internal edges. Those benches were not rerun with the fix. The loop bench runs on it at every corner.

## Attempts

On the four 40 ns decks at ff, 2 ps maximum step:

| change | result |
|---|---|
| the Johnson counter removed (divq_i and divq_q held by resistors) | the same stops at the same times |
| 0.05 fF on every series node of the divider | all four run 40 ns |
| 0.02 fF on every series node | all four run 40 ns |
| 0.05 fF on the series nodes of the flops only | three stop (7.38, 36.2 and 7.69 ns) |
| 0.05 fF on the series nodes of the gates only | all four run |
| the aoi211 gate only | all four stop |
| every gate but the aoi211 | all four run |
| the nor2 gates only, or the nand3 and oai21 gates only | three stop |
| the aoi22 gates only | all four run |
| the aoi22 gates, pmos stack node only | three stop |
| the aoi22 gates, nmos stack nodes only | all four run |
| the nmos stack nodes of one aoi22 at a time (each of the seven) | three stop in every case, with xpn the stops move to 23.96 and 17.69 ns |

On the whole deck before the fix, the placement deck at ff and 2 ps stopped at 3.679 ns as built, without the lock window and without the spine's load inverter, and ran through 3.8 ns with `chgtol=1e-17`. A tighter charge tolerance was not taken, because it sets the steps of the whole deck and was slower at 2 ps than the default at 1 ps (notes on the loop bench's cost, attempt 6). With the fix the placement deck at ff ran its 9.25 ns at 2 ps in 181 s of CPU.
