# ILFD code step against the DCO bands

The sequencer starts each relock at band = 2 code + map_offset, so one ILFD code step must move twice the free-running frequency by exactly two DCO band steps over the whole range, and at every corner. The ILFD therefore uses the DCO's own inverter (lvt, 20 nm, equal fins, scaled from 74 to 8 fins) and the shared 60 nm varactor unit, in a binary bank of 17, 34, 68 and 136 units on each ring node plus 46 fixed units that are always on. Both rings then share the ratio of fixed to switched load, and their codes move together over corners.

## Sizing runs

Each run measured the DCO at fine code 128 on all 32 bands in one transient (the DCO loaded by this ILFD), and the free-running frequency of all 16 codes with the DCO stopped. The band of a code is where twice its free-running frequency falls in that table, interpolated in log frequency.

| attempt | bank on each node | code step at tt | band of 2 f_free minus 2 code, codes 1 to 15 |
|---|---|---|---|
| 1 | 24, 48, 96, 192 units, no fixed units | 2.85 bands | -8.7 at code 1 to +3.1 at code 15 (tt) |
| 2 | 17, 34, 68, 136 units and 46 fixed units | 2.0 bands | -0.33 to -0.25 (tt), -1.09 to -0.20 (ss), 0.00 to +0.86 (ff) |

In attempt 1 the ring's own capacitance was a smaller share of the node than in the DCO, so the ILFD tuned by 3.4 over its codes against 2.55 for the DCO over 31 bands. The fixed units restore the DCO's share, and the smaller LSB brings the level back to band 2 code. Code 0 sits just below band 0 at tt and ss, where the table is extrapolated.

The sizing runs used the DCO of 74 fins with 187 fixed units a node. The DCO was then scaled three times, with 495 fixed units a node (165 at the old scale), which raised its bands a little, and the ilfd bench now finds the lock centres 0.74 band below band 2 code on average at tt and 0.82 at ss (see the note on the replica bias). These were sizing runs of a scratch program on the bench's functions. The figures that judge the design come from the ilfd bench, which takes the band centres from the DCO bench's band table and the lock-range centre of each code rather than twice its free-running frequency (see the note on the ILFD bench).
