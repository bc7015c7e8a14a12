# ILFD bench at ss, 0.665 V and -40 C

The first runs at the slow and cold crossing (ss models, 0.665 V, -40 C, passives 1.2) stopped twice on the ILFD's measurement, although the ILFD itself divided correctly.

## Free-running window

The model bench stopped with "code 0 does not oscillate". The ILFD's code 0 runs free at 1.93 GHz there, a period of 0.52 ns, and the free-running deck gave each code 1.4 ns with the first 0.4 ns left to settle. The 1.0 ns window held a single rising edge, so no period could be taken. Any code below 2 GHz can fall this way, depending on the phase at which its step begins. At ss code 0 runs at 1.73 GHz, and its window happened to hold two edges in every run so far.

Each code now gets 2.2 ns, and the 1.8 ns window holds at least three rising edges down to 1.67 GHz.

## Lock-range search

The ilfd bench then stopped with "no code has both lock-range edges inside the search". The injection is strong against the cold ring at low supply, so every code locked from about 1.44 to beyond 2.76 times its free-running frequency. The search starts at twice the free-running frequency and probes 28 % out, then 5 % further in each of two more rounds, so it reaches 1.38 times the centre at most, and every upper edge was left open.

Edges still open after the three rounds are now walked outwards for at most three more decks, in strides of 10, 20 and 40 % of the centre, up to the 16 GHz ceiling of the search. At tt, ss and ff every edge is closed within the three rounds or lies at the ceiling (code 15 at ff), so these decks are not run there and the figures do not change.

A lock range this wide is no fault of the divider at this crossing. The upper edges come close to three times the free-running frequency, where the ring can divide by 3, and that case is caught by the sequencer's band check.
