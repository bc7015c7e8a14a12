# TDC and lock window: thresholds that depend on the previous decision

## Finding

The strongarm samplers of the TDC and of the lock window do not flip at one fixed offset. The offset at which a sampler flips depends on what it decided at the sample before. One deck at ff (refbuf, tdc and ld_window as the loop wires them, the sample period and options of `measure_tdc`) sampled the same offsets after different predecessors:

| sample | after a sample at 62 ps or 30 ps | after a sample at 0 ps |
|---|---|---|
| 8.6 ps | reading 5, in1 high | reading 4, in1 low |
| 9.2 ps | reading 5, in1 high | reading 5, in1 low |

The late sampler of in1 therefore flips below 8.6 ps when it decided 1 before and above 9.26 ps when it decided 0 before, and tap 4 behaves the same way. Other decks of the same corner put that sampler's threshold between 7.1 and 8.3 ps, and the staircase of `measure_tdc` between 9.3 and 12.3 ps, so the history moves a window threshold by 1 to 3 ps. The most likely cause is the one found earlier in the duty comparator: the set-keeper latch loads om and op unequally, depending on its state, so the side of the last decision is slower. It was not confirmed by a simulation.

The same decks also show alternate wide and narrow readings at ff: the reading of 7 spans about 7.5 ps and the reading of 8 about 5 ps against a mean tap of 5.24 ps, although the line's own tap crossings are within 0.05 ps of each other.

## Consequence for the measurement

`measure_tdc` runs its samples as an ascending staircase (coarse, then fine groups), so its figures describe the thresholds as a slowly moving phase meets them. Its figures are only comparable with figures taken in the same order. An attempt to measure the TDC from one launch of the line (tap crossing times) and a few bracketing samples in other orders gave the same set point within 0.2 ps but window thresholds 1.5 to 3 ps lower, so it was dropped (notes on the loop bench's cost).

## Open

The samplers' hysteresis is not mended. Equal inverters between om, op and the set-keeper latch, as in the duty comparator, would remove the state-dependent load at the cost of 4 instances a sampler (80 in tdc and ld_window).
