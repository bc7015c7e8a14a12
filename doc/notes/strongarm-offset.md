# strongarm: offset against the range of the search

The chopped search cancels the offset of the detector and the comparator only while both flip codes lie inside the DCC's range. The flips sit at 50 % less and plus o/g, with o the offset referred to the detector's output and g its gain of 7 mV for each percent of duty. With the input pair at four fins, the pair alone had a threshold spread of 21 mV (30 mV over the square root of four, for each of two devices), 3 % of duty, and a sample at two sigma would leave a dead zone of 12 % against a range of about 8 % each way from code 16.

The input pair is now 24 fins each, 8.7 mV of spread for the pair, and the latch devices are larger as well (six-fin nmos, four-fin pmos) so that the pair's gain divides their own spread. The tail and the precharge devices follow. The comparator still decides within the half reference cycle that ref is high.

The ramp deck of the comparator (`tb/dcc/comparator.sp`, then `tb/duty_comparator_tt.sp`, inputs now behind the detector's last pole of 36 k and 3 fF) gives at tt an offset of -0.01 uV, a hysteresis of -15 uV (one and a half steps of the ramp's resolution), a decision delay of 23 ps at 1 mV and 0.47 uW at 250 MHz. These are nominal figures with no mismatch. With the larger comparator the deck first stopped at 6 ns with a time step too small on the bench's clock inverter. It now runs with a charge tolerance of 1e-17 C and a 2 ps maximum step, in 2 min 11 s.
