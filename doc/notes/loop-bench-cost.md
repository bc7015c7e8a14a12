# Loop bench: CPU cost and the two-run form

## Measured cost

A 2 ns slice of the whole transistor deck (all ten blocks through `spice/henclockgen.sp`, codes from DC sources, the DCO running at 8 GHz, trap integration, 1 ps maximum step, one thread) took 96.8 s of CPU at tt and 99.8 s at ss, for 2,088 time points each. The cost of a step is set by the number of BSIM-CMG instances, about 1,000 in the whole deck, at roughly 47 ms a step.

A settling run of 550 ns on the whole transistor deck therefore projects to about 27,000 s, 7.4 hours a corner, far beyond 30 minutes. The loop bench takes the two-run form: a settling run with the DCO, the ILFD and the divider behavioural in the digital domain (one XSPICE oscillator at the divided rate, driven by the logic's fine code through the fine table measured at the corner), and ten reference cycles of the whole transistor deck started in lock.

## Cost of the parts that remain transistors

The settling run keeps refbuf, tdc and ld_window as transistors, about 700 instances. Its steps are set by the activity around the reference and divided-clock edges, not by the maximum step: a 9.25 ns deck took 136 s at a 10 ps maximum step, 129 s at 20 ps and 122 s at 50 ps. The TDC's 16 StrongARM samplers and the lock window's flops hold most of the instances.

## Time of each run at tt

BENCH_TIMES
