# DCO tuning range

## Ring length at tt

An earlier sizing used twice the minimum length in the ring (l=40n, 56 fins in the inverters). At tt its end codes (0, 0) and (31, 255) ran at 4.68 and 8.01 GHz, a ratio of 1.71, which leaves no margin at 8.0 GHz. The varactor unit sets the ceiling. One fin of nmos_lvt at 20 nm averages 46 aF over a rail-to-rail ramp when its line is low and 22.6 aF when its line is high, so the banks alone tune by about 2.0, and every transistor capacitance on a ring node lowers that ratio. Gate capacitance grows faster with length than drive falls, so the ring was moved to l=20n with 41 fins in the inverters and 62 in each NAND pull-down device. The full range at tt is now 4.71 to 8.69 GHz, a ratio of 1.85 (tb/dco_tt.sp). The ring therefore does not follow the twice-minimum-length preference for flicker noise.

## Corner coverage (open)

The same block does not cover 5.0 to 8.0 GHz at the other corners:

| corner | lowest code (GHz) | highest code (GHz) | deck |
|---|---|---|---|
| ss, 0.665 V, 125 C | 3.78 | 6.47 | tb/dco_ends_ss.sp |
| tt, 0.70 V, 25 C | 4.71 | 8.69 | tb/dco_tt.sp |
| ff, 0.735 V, -40 C | 5.60 | 11.66 | tb/dco_ends_ff.sp |

The top of the range falls to 0.745 of tt at ss and the bottom rises to 1.19 of tt at ff. To cover both corners, the range at tt would have to span a ratio of about 2.6, and no sizing of the ring reaches that with this unit.

A longer unit raises the ratio because only its channel part grows. One fin of nmos_lvt at 40 nm keeps 22.6 aF off but averages 68 aF on, and 91 aF at 60 nm. On a copy of this block with 40 nm units and nothing else changed, the end codes ran at 3.30 and 8.69 GHz at tt (ratio 2.63). That would also about double K_fine and change the kind of capacitance that the TDC taps share with the fine bank, so the unit is kept at 20 nm until that is decided for both blocks. The other way out is a range control on the ring strength, which is outside the block's present port list.
