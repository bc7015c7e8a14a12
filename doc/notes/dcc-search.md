# dcc: the chopped search in hcg_dcc

`hcg_dcc` sets the 5-bit DCC code from the decisions of the duty detector and the StrongARM comparator. It runs on ref alone. The search is a binary search for the flip code with the detector's inputs straight (det_chop low), then the same search with them swapped (det_chop high), and the code is set to the midpoint of the two flip codes.

## Ports

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock, 250 MHz |
| rst_n | in | asynchronous reset, asserted low |
| start | in | one-cycle pulse from a rising edge of ref, starts a search |
| cmp_q | in | comparator decision, high when det_p is above det_n |
| code[4:0] | out | DCC code, DCC_PRESET after reset |
| cmp_clk | out | comparator clock, ref gated by the search |
| det_rst | out | detector reset, asserted while no search runs |
| det_chop | out | detector input swap |
| done | out | asserted when a search has ended, cleared by start |

| parameter | default | function |
|---|---|---|
| DCC_PRESET | 16 | code from reset until the first search ends |
| SETTLE_CYCLES | 0 | whole reference cycles added before each decision |

## Sequence

Every register of the search changes on the falling edge of ref. The comparator clock is ref itself, gated by a flag that changes on the falling edge only, so the comparator evaluates while ref is high and precharges while it is low. A decision made on a rising edge is read on the next falling edge, and the code moves on that same edge. The detector then has half a reference cycle (2 ns) to settle before the next rising edge clocks the comparator again.

| step | falling edges | code | det_chop |
|---|---|---|---|
| start seen | 1 | 16 | low |
| bits 4 to 0, straight | 5 | trial code of each bit | low |
| bits 4 to 0, swapped | 5 | trial code of each bit | high |
| end | with the last decision | midpoint | low |

The search ends on the tenth falling edge after the one that sees start, 40 ns later. In each bit the trial code has the bit set, and the bit is cleared when the duty reads high. The duty reads high when cmp_q is high with det_chop low, or low with det_chop high, because the swap turns the sign of the detector's output. The result of each half is the last code that reads low, so its flip lies half a step above it.

## Offset cancellation and rounding

With a detector and comparator offset o and a gain g, the straight half flips at a duty of 50 % less o/g and the swapped half at 50 % plus o/g. The centre between the two flips is 50 % whatever o is. With R0 and R1 the two results, the flips lie at R0 + 0.5 and R1 + 0.5, so the centre is at (R0 + R1 + 1)/2. The final code is that value rounded, (R0 + R1 + 2)/2 in integer arithmetic, clipped at 31. When R0 + R1 is odd the centre is a whole code and the code ends within half a step of 50 %. When it is even the centre is half a step between two codes, the tie goes up, and the code ends within one step.

Both flips must lie inside the DCC's range for the offset to cancel. A flip outside it leaves its half at code 0 or 31, and the code then ends off centre by the part of the dead zone that the range cut off.

## Tests

`make test` runs `tb/dcc/hcg_dcc_tb.sv` in Icarus (`dcc-rtl-test`). A behavioural comparator there decides from a linear duty against code and an offset. The bench checks the reset values, that the comparator clock is high only while ref is high, that a search ends within 12 cycles, that the code is the rounded midpoint of the two flip codes, and that it lies within one step of the centre whenever both flips are inside the range. Seven cases cover no offset, offsets of both signs, a step between codes, a larger step, and an offset beyond the range. The run gives 100 passed, 0 failed.
