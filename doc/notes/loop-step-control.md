# Loop bench: transients that stop at a large step

## What failed

With a maximum step of 10 ps, transients of the TDC, the lock window and even a chain of four inverters stopped with "timestep too small" at an input edge or during start-up. Cutting the step down to 1e-23 s never recovered them, and neither did gmin, rshunt, itl4, gear integration or tighter reltol. A maximum step of 1 to 4 ps ran cleanly, at up to four times the CPU time.

## Cause

The default charge tolerance of the step control (chgtol, 1e-14 C) is about a hundred times the charge on a node of this kit (0.1 fF at 0.7 V is 7e-17 C). The truncation error of the small nodes was therefore never seen, the step grew to the maximum across an edge, and Newton diverged from that step.

## Fix

Every loop bench deck sets `chgtol=1e-17`. The step control then follows the fast nodes, and a 10 ps maximum step runs the TDC deck that failed before. A deck that still stops on "timestep too small" is run again whole at half the maximum step, down to 1 ps, and the bench prints a comment line when it does.
