# dcc: duty_low missed at ss with doubled wire loads

With every wire load doubled, the dcc bench at ss ended sample 2 at code 31 with 44.55 %, so duty_low_wire2 was missed. The nominal path read 42.1 % at code 16 and its steps grew to 2.2 %.

## Cause

The doubled wire hardly moves the DCC itself. It doubles the 50 fF of spine wire, and the outbuf's last stage (40 and 60 fins) could not drive 100 fF at ss with edges well inside the 62.5 ps half period. The spine then shrinks a narrow pulse more than a wide one, so the outbuf multiplies every duty error before it, the DCO's, the code's and the mismatch's alike. The earlier reading that the varactor nodes were to blame came from the bench's figures, which are taken on the spine only.

The path was probed by a deck with the DCO at its 8 GHz code driving nine paths at codes 0 to 31 in steps of 4, each with the outbuf, the spine load and the detector, run to 2.2 or 2.5 ns at a 2 ps maximum step and measured at the 50 % crossings from 1.0 ns. The old design at ss gave:

| wire | DCC output, code 0 to 31 | spine at code 0, 16, 31 | gain of the outbuf |
|---|---|---|---|
| 1 | 65.2 to 42.7 % | 30.6, 44.7, 57.1 % | 1.18 |
| 2 | 66.5 to 41.6 % | 13.7, 39.2, 64.1 % | 2.02 |

At tt with wire = 1 the outbuf's gain was 1.07.

The same decks with every sample's mismatch on the DCC, outbuf and detector, all at code 16, showed that the mismatch was as large as the range even before the gain. With the stronger outbuf of attempt 2 at ss and wire = 2, the eight seeds read 32.2 to 57.4 % around a nominal 44.9 %, while code 31 gave 59.2 %. A deck that kept one sample's offsets on one group of the DCC's devices only split the offsets of the two extreme seeds (2 and 5) as follows:

| devices with offsets | seed 2 | seed 5 |
|---|---|---|
| input stage (one fin) | -3.1 % | +2.1 % |
| edge drivers (two fins) | -5.0 % | +6.2 % |
| output stages | -3.3 % | +3.0 % |
| varactors and line drivers | +0.2 % | 0.0 % |

The drivers' threshold spread changes the delay of one edge of a slow varactor node, so its share of the duty scales with the node's delay times the spread of its current. For the same delays, a driver and load both k times larger reduce the share by the square root of k.

## Attempts

Each attempt was probed as above at the DCO code that the dcc bench found at that corner and wire scale (ss band 30, fine 97 at wire = 1 and fine 100 at wire = 2, tt band 24, fine 159, ff band 20, fine 175 and 176). The DCO's own duty differed by up to 1 % between decks at the same code (51.1 and 52.1 % at ss), so the spine at code 16 is good to about 1 % across decks.

| attempt | change | spine at code 16 | range down, up from code 16 | mismatch at code 16, eight seeds |
|---|---|---|---|---|
| 1 | outbuf 6/7, 20/24, 64/96 fins | ss w2 44.6 %, ss w1 46.1 %, ff w1 53.6 % | ss w2 18.0, 16.1 % | not run |
| 2 | outbuf 8/9, 24/28, 80/120 fins | ss w2 44.9 % | ss w2 15.9, 14.3 % | ss w2 32.2 to 57.4 % |
| 3 | as 2, DCC drivers, varactors, line drivers and input stage twice as large | ss w2 45.7 % | not run | ss w2 38.7 to 52.4 % |
| 4 | as 2, DCC four times as large, last pmos 18 fins | ss w1 47.1 %, ss w2 47.7 %, tt w1 51.9 %, ff w2 55.2 % | ss w1 11.2, 10.1 %, ss w2 12.8, 11.1 %, ff w2 12.5, 11.8 % | ss w2 43.2 to 52.5 %, ff w1 53.1 to 57.0 % |
| 5 | as 4, last pmos 15 fins | ss w1 49.1 %, ff w2 55.9 % | ss w1 11.1, 10.1 %, ff w2 12.5, 11.8 % | ss w1 44.7 to 52.2 % around 48.3 %, tt w1 50.3 to 55.5 % around 52.7 % |

Attempt 2 took the outbuf's gain at ss and wire = 2 down to 1.21, but the worst seed still needed 17.8 % of correction against 14.3 % of range. The larger DCC of attempt 4 halved the mismatch at ss (its spread fell from 7.8 % to 2.9 % at wire = 2 because the smaller offsets also see less gain), and it moved code 16 at ss and wire = 2 to within 0.6 % of wire = 1. Mismatch at ff is less than half that at ss, so attempt 5 lowers the last pmos to raise the spine at code 16 by about 1 %, which leaves ss the larger room upwards where its spread is largest.

## Fix

Attempt 5 is kept. Every device of the DCC except its last stage is four times its former size, with four times the line decoupling, so the nodes keep their delays and the step. The last stage is 8 and 15 fins. The outbuf is 8/9, 24/28 and 80/120 fins. The input stage of the DCC grew from one to four fins of each type, which adds about 0.3 fF of gate load to the DCO's output.

Power of one path at code 16 at tt (own supplies for the DCC and for the outbuf with its spine load, averaged from 1.0 to 2.2 ns):

| block | before | after |
|---|---|---|
| dcc with its line drivers | 0.049 mW | 0.156 mW |
| outbuf driving the spine | 0.242 mW | 0.279 mW |

## Result

The dcc bench with this design (one run a corner through the project's runner, both scales in each run) gives at wire = 2 a lowest and highest duty of 50.01 and 50.63 % at tt, 50.18 and 50.93 % at ss and 49.49 and 49.98 % at ff, with a step of at most 0.87 %. At wire = 1 it gives 50.01 to 50.60 %, 50.05 to 50.96 % and 49.47 to 50.05 %. No sample needed the ends of the range. The runs and their times are in the notes on the dcc bench.
