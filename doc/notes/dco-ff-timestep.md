# DCO decks at ff and the copied DCC input stage

The DCC's input inverter grew from 1 to 4 fins and its first edge driver from 2 to 8 fins, to mend the DCC's duty_low at ss with doubled wire loads (notes on that miss, Fix). The dco and ilfd benches load the DCO's output with a copy of those two stages (`ilfd::input_stages`), taken from the corner's netlist.

## Failure

At ff every DCO deck at the corner's own wire scale then stopped at the 2 ps maximum step with "Timestep too small" at `xdco.ring1` (the step cut to 2.5e-24 s), and the bench library ran each one again whole at 1 ps. This happened to the ends, band, fine and both impulse-sensitivity decks of the dco bench, and to the ends and band-centre decks of the ilfd bench. The same decks at wire = 2 ran at 2 ps, and so did every deck at tt and ss.

The dco bench at ff took 8 min 39 s of wall time and 14 min 0 s of CPU, against 2 min 36 s and 4 min 44 s in the last ff run before the DCC changed. Its band deck took 352 s at 1 ps against 175 s for the wire = 2 band deck beside it at 2 ps. A 1 ps step also reads the ring faster (notes on the DCO bench, step size), and f_max read 14.293 GHz at 1 ps against 14.257 GHz at wire = 2.

## Cause

The copy ended at the edge driver's output (n2 of the DCC), which in the DCC carries 32 fins of each type of 109 nm varactor. In the copy n2 had only its 0.15 fF of wire, so an 8-fin inverter drove it almost unloaded. Written out to the point of failure, the ff ends deck showed a consistent state one step before the last (out at 0.03 V, out_bar at 0.70 V) and then out at 1.11 V, so Newton lost the solution at the DCO's output, through the copied stages, within one 2 ps step. The node that ngspice names is the ring node.

## Fix

The copy now brings along every MOS capacitor on its last node (a device whose gate is on that node and whose drain, source and bulk share one net), with that net tied to VSS. For the DCC these are the eight varactors on n2. The tspc_div clock buffer that the ilfd bench copies has none, so its decks are unchanged.

On the ff ends deck at 2 ps, the copy with its varactors read the two end codes within 2.6 and 1.3 ppm of the whole DCC at code 16 in the same place, ran with the same 1,415 time points as the copy of the former 1-fin stage, and took 9.6 s of CPU against 13.0 s with the whole DCC. The whole dco bench at ff then ran every deck at 2 ps (93,620 time points against 153,697 with the reruns) and read f_max 14.2635 GHz at wire = 1 and 14.2571 GHz at wire = 2. The ilfd bench at ff then ran its band centres at 2 ps as well.

## Attempts

Before the cause was found, these were tried on the ff ends deck at 2 ps with the two-stage copy (2.76 ns, failing at 2.700 ns as it stood), and the ones that passed there on the ff band deck.

| change | ends deck | band deck |
|---|---|---|
| the 1-fin and 2-fin stages of the former DCC | runs, 1,415 points | not run |
| the whole DCC at code 16 in place of the copy | runs, 1,415 points | not run |
| a third copied inverter on n2, its output unloaded | fails at 0.31 ns | |
| `chgtol=1e-17` | runs, 1,977 points | not run |
| `chgtol=1e-16` | runs, 1,638 points | fails at 2.43 ns |
| `chgtol=3e-16` or `1e-15` | fails | |
| `rshunt=1e12` | runs, 1,417 points | fails at 7.37 ns |
| `method=gear` | runs, 1,437 points | not run, the benches use trap |
| `xmu=0.4`, `gmin=1e-15`, `abstol=1e-13`, `reltol=1e-4`, `trtol=3` or `itl4=100` | fails | |
| the DCO's output buffer at 3 fins in its first stage | fails | |
| the DCO's output buffer at 10 and 9 fins in its second stage | fails at 0.43 ns | |
