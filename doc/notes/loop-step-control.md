# Loop bench: transients that stop at a large step

## Charge tolerance

With a maximum step of 10 ps, transients of the TDC, the lock window and even a chain of four inverters stopped with "timestep too small" at an input edge or during start-up. Cutting the step down to 1e-23 s never recovered them, and neither did gmin, rshunt, itl4, gear integration or tighter reltol. A maximum step of 1 to 4 ps ran cleanly, at up to four times the CPU time.

The default charge tolerance of the step control (chgtol, 1e-14 C) is about a hundred times the charge on a node of this kit (0.1 fF at 0.7 V is 7e-17 C). The truncation error of the small nodes was therefore never seen, the step grew to the maximum across an edge, and Newton diverged from that step.

The shared preamble sets `chgtol=1e-17`, and the decks with the TDC (the TDC measurement and the settling run) raise it to 1e-16 with `tdc_options()`. On a 21 ns deck of refbuf, tdc and ld_window at tt, 1e-16 took 1,625 time points against 2,458 at 1e-17, and moved the tap8 edge by 0.19 ps, which is common to every sample and cancels against the set point measured with the same options. A reltol of 2e-3 instead gave 1,699 points but moved the edge by 0.32 ps with 0.1 ps of scatter.

## Trapezoidal ringing in quiet half periods

At 1e-16 and a 50 ps maximum step, the TDC measurement stopped in the quiet part of a period, with "trouble" reported on a bench driver node (div_b or ref_in). `xmu=0.4` (part backward Euler) ran the same deck through. `tdc_options()` sets it.

## Samplers that resolve slowly

A sample that lands within a fraction of a picosecond of a threshold leaves a strongarm sampler near its metastable point for tens of picoseconds. When it finally regenerates, Newton fails from the accepted point at any step, down to 1e-23 s. The case was reproduced on the window's in1 sampler, with the deck started from an operating point so that the run repeats exactly, and it failed at the same time with trap or gear, at 20 ps and at 10 ps, with itl4=50, with rshunt=1e12 and with the xp and xn precharge devices put back. The same deck ran through at a 5 ps maximum step.

The TDC measurement therefore starts at 5 ps. The settling run starts at 10 ps, and `simulate` reruns any deck whole at half the step after "timestep too small".

## NaN from nodes without capacitance

A Newton step that produces NaN leaves NaN in every node, and no cut of the step recovers from it, which is one way a run stops with its step cut to 2.5e-24 s. ngspice names the node only with `set ngdebug`. The whole loop deck at ff stopped this way on the divider's edges, because a node between two series devices held only 0.024 fF. Every such node of the divider now carries 0.05 fF (notes on the loop decks at ff and the divider's series nodes).

ngspice lowers trtol to 1 in every deck that holds XSPICE devices, so the loop decks with the d_cosim logic take different steps from decks of the same blocks without it, and a stop found in one may not show in the other.

## Runs started with uic are not repeatable

Two runs of the same deck started with `uic` took different first steps (4.6e-14 s against 2.8e-14 s) and then different step sequences, so one stopped and the other ran through. The same deck started from an operating point with `.ic` on every latch output and `gminsteps=-1` repeated exactly. The loop decks keep `uic`, because the operating point of the whole loop with the d_cosim logic was not tried, so a stop in one run says little about the next.
