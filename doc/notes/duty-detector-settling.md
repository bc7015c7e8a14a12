# duty_det: from a 100 ns integrator to a three-pole filter

## The integrator could not be searched through

The first detector integrated the spine through 200 k onto 500 fF against a mid-supply reference, a time constant of 100 ns, and gave 4.8 mV for each percent of duty after 128 ns. A chopped 5-bit search needs ten decisions, so one search took about 1.4 us. The dcc bench must make that search with the DCO at 8 GHz through transistors. A 50 ns slice of one output path with the DCO (about 190 instances) took 184 s at tt, so a search of one sample would take about 90 minutes and eight samples half a day at each corner. A shorter window in the bench alone would not show the product's decisions, because the offset stays while the signal shrinks with the window.

## Three poles instead

The detector now settles rather than integrates. Each input passes a first pole (4 k and 50 fF), the chop switches, and two more poles (about 12 k with the switch and 16 fF, then 36 k and 3 fF plus the comparator input). Each stage has three times the impedance of the one before, so the poles barely load each other. The mid-supply reference is a divider of two 8 k resistors with 50 fF, the same source as the first pole. No DC current flows into the filter, so the mismatch of the switches moves its settling and not its level. The detector's gain is the full 7 mV for each percent of duty at 0.7 V, reached in nanoseconds, and the search reads one decision a reference cycle.

det_rst equalises outp and outn while no search runs, and the search releases it at its start. The 50 ns slice for one output path gave 3.7 s of CPU a nanosecond at tt, and the search deck is about 48 ns long.

## Slow switches

In a step test at tt (a pulse source through 100 Ohm onto 50 fF, duty stepped from 50 to 66 %, comparator clocked at 250 MHz) the first values of the filter settled with a time constant near 1 ns and left 20 % of the step 2 ns after it. The chop switches were rvt devices of two fins. Their gates sit only 0.35 V above the signal at half the supply, so each switch was near 100 k. They are now slvt devices of four fins, about 4 k a pair.

The same test then still left 14 % after 2 ns, because the three stages had equal impedance and loaded each other into one slow pole near 0.9 ns. Scaling the impedance up by three at each stage gives the values above. The test then leaves 1.3 % of the step after 2 ns, an 8 GHz ripple of 0.6 mV either way (0.09 % of duty), and a kick of about 7 mV from the comparator's precharge that decays to under 0.1 mV before the next decision.
