# dcc: steps above 0.6 % at the low codes

With every varactor at 90 nm, the full code sweep (tb/dcc_codes_tt.sp at tt) gave steps from 0.52 to 0.65 %, above the specification's 0.6 % at codes 0 to 7 and 28 to 31. Two effects added up. The gain of the chain is about 7 % higher at low duty than at code 16, because the slow varactor nodes pass a narrow pulse with more gain, and the node that holds bit 0 alone (n4) has about 5 % more gain than the mean, so every bit-0 step was the largest.

The bit-0 varactors are now 83 nm long and all the other varactors 87 nm. The same sweep then gives steps from 0.53 to 0.59 % and a range of 8.9 % down and 8.1 % up from code 16. The margins against the 0.6 % step and the 8 % range are thin, and both trims were set at tt.
