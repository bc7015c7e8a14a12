# Operating points and cost of the edge noise decks

The edge noise decks (notes on the edge noise of the dividers, the reference buffer and the TDC) hold the nodes of each path at voltages sampled from a transient and run an operating point and `.noise` at about 170 bias points a corner.

## Failures

The first decks held only the path nodes. At tt the two TDC decks of about 48 analyses each ran for more than 10 minutes and the ILFD and tspc_div deck for 9 minutes, against a budget of 1.5 core-minutes for the whole measurement. Three causes were found, each on the tt decks cut down to a few points:

- The 16 samplers' latches and the lock window's latches and varactor units were free. Plain Newton failed at every point, gmin stepping failed, and source stepping took seconds for each operating point of the 700-device deck. The window also left singular matrices at its varactor units' inner nodes.
- Every noise analysis keeps a plot with each device's noise. With the plots of the earlier analyses kept, each later analysis was slower, and 12 points took 55 s.
- In the divider the flops, the johnson counter's latches and the stacks of the count logic were free, so every operating point needed gmin stepping. At ff, where the corner is at -40 C, gmin stepping, source stepping and the transient op all failed at the first point on the inner nodes of the ILFD's varactor units, with NaN on every node. The failed transient op printed "timestep too small", so `bench::simulate` ran the deck a second time at a smaller step, which cannot help an operating point.

## Fix

- The TDC's noise decks hold every line node, tap8 and its buffer nodes and every net of the 16 samplers (tail, xp, xn, om, op, qb, q), and leave the lock window out. With ref and tap8 held, the window's load plays no part in a DC solution or in the held nodes' noise currents. The sampler's own analysis frees the tap 8 sampler's tail, xp and xn.
- Every point ends with `destroy all`, so each spectrum is `noise1` again and no plot is kept.
- The ILFD and tspc_div noise deck holds every net of tspc_div, including the x and y of each flop and the three nodes of each johnson latch, and runs with `rshunt=1e9 gminsteps=-1 noopiter`: a 1 GΩ shunt on every node, and source stepping alone. The shunts' noise current (1.7e-29 A²/Hz) is six decades below that of the devices into the held nodes. At tt the ILFD and divider figures moved by 0.003 fs with the shunts.

With these, a TDC noise deck of 48 analyses ran in 7 s, and the whole measurement took 20 to 39 s of CPU a corner at tt, ss, ff and the four crossings (commit 50276d6), every operating point converging.
