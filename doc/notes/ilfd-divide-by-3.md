# ILFD divide-by-3 lock

Injection into one stage does not prevent a divide-by-3 lock. At code 14 the divider locks as divide-by-2 from 1.5 to 2.5 times its free-running frequency, as divide-by-3 at 3.0 times, and as divide-by-1 at 1.0 times. It runs unlocked at 1.25, 2.75 and 3.25 times (tb/ilfd_ratio.sp). The starved stage waits for the injection on both of its edges. At divide-by-3 the duty cycle of n1 can move to a third, so that both edges land in the favourable half of the input period, and the complementary header cancels only while n1 stays near 50%.

In exploratory runs on an earlier sizing, cutting the coupling capacitors from 3 fF to 0.8 fF, or widening the footer and header to 16 or 32 fins, moved the divide-by-3 zone but did not close it. At the code whose free-running frequency is nearest 2.5 GHz (code 3, 2.53 GHz at tt), a DCO at 7.5 GHz runs at 2.96 times, inside the zone seen at code 14 (code 3 was not run). The block therefore allows a false lock at 7.5 GHz on the 5.0 GHz channel, and the system relies on the rule that a lock whose band is more than 2 from the map is false.
