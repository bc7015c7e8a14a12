# ILFD divide-by-3 lock

Injection into one stage does not prevent a divide-by-3 lock. The starved stage waits for the injection on both of its edges. At divide-by-3 the duty cycle of n1 can move to a third, so that both edges land in the favourable half of the input period, and the complementary header cancels only while n1 stays near 50%. On the first cut, cutting the coupling capacitors from 3 fF to 0.8 fF, or widening the footer and header to 16 or 32 fins, moved the divide-by-3 zone but did not close it (exploratory runs on a copy of that block, not kept).

The ilfd bench scans the code that the SAR keeps on the 5.0 GHz channel from 1.0 to 3.5 times its free-running frequency in steps of 0.25 (the replica-biased ILFD, driven by the DCO's output stage):

| corner | code | divides by 1 | by 2 | by 3 | not locked |
|---|---|---|---|---|---|
| tt | 5 | 1.0 | 1.5 to 2.5 | 3.0 and 3.25 (7.65 and 8.29 GHz) | 1.25, 2.75, 3.5 |
| ss | 8 | 1.0 | 1.5 to 2.5 | 3.0 and 3.25 (7.39 and 8.01 GHz) | 1.25, 2.75, 3.5 |
| ff | 2 | none (1.0 misses by a phase spread of 0.033 against 0.03) | 1.5 to 2.5 | none | 1.0, 1.25, 2.75 to 3.5 |

At ff the grid finds no divide-by-3 step, and 3.0 times comes closest with a phase spread of 0.09. At ss the zone holds 7.5 GHz, where a DCO that overshoots on the 5.0 GHz channel would sit, and at tt it comes within 2 % of it on this grid. The block allows that false lock, and the system relies on the sequencer's band check, which finds the DCO many bands above the expected band.
