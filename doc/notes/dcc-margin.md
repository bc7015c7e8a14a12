# dcc: range against the DCO's duty and the path's mismatch

The search can only centre the spine if 50 % lies inside the DCC's range with room for the dead zone of the detector's offset. Three things eat that room: the duty of the DCO's output, the mismatch of the DCC, the outbuf and the detector, and the offset's dead zone. The DCC's devices of one and two fins carry threshold spreads of 21 to 30 mV, so the mismatch alone moved the centred code by up to 7 codes (about 4.5 % of duty) either way in the first dcc bench run.

## Attempt 1: the first cut as it was

At tt the first cut had a step of 0.53 to 0.61 % and a range of 9.0 % down and 8.5 % up from code 16 (dcc bench, nominal path at tt). Code 16 passes the input duty through, and the DCO's output at 8 GHz is 53.8 % at tt, so 50 % sat near code 10. The eight samples ended at codes 2 to 17, and the sample at code 2 was one step from the end of the range. Probes of the DCO alone at 8 GHz gave 52.1 % at ss and 55.6 % at ff. At ff the correction needed at code 16 was about 6 %, which with 4.5 % of mismatch is beyond the range.

## Attempt 2: the output stage moves code 16 down

A pmos of nine fins against four in the DCC's last stage (it was six) lowers the spine's duty at code 16 by a different amount at each corner. The nominal path at 8 GHz then gives 51.0 % at tt, 46.1 % at ss and 54.1 % at ff at code 16, against 53.8, 50.7 and 56.1 % before (probes of the DCO, the DCC, the outbuf and the detector at one code). The corrections needed are then +3.9, -1.0 and -4.1 % instead of -0.7, -3.7 and -6.1 %.

## Attempt 3: a larger step for a larger range

Every varactor of the DCC is 25 % longer (109 nm, and 104 nm for bit 0). The same probes then give a range of 11.8 % down and 11.2 % up at tt, 13.9 and 12.3 % at ss and 12.9 and 12.3 % at ff. The step between codes 15 and 16 grows from 0.57 to 0.68 % at tt and is 0.77 % at ss and 0.73 % at ff. The step is above the plan's 0.6 %, but the step is a design target and the duty rows judge the result. A tie in the search leaves the code one step from the centre, so the step enters the duty error once. The dcc bench's results at each corner are in the note on the dcc bench.
