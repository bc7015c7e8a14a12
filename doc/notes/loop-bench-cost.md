# Loop bench: CPU cost and the two-run form

## Measured cost

A 2 ns slice of the whole transistor deck (all ten blocks through `spice/henclockgen.sp`, codes from DC sources, the DCO running at 8 GHz, trap integration, 1 ps maximum step, one thread) took 96.8 s of CPU at tt and 99.8 s at ss, for 2,088 time points each. The cost of a step is set by the number of BSIM-CMG instances, about 1,000 in the whole deck, at roughly 47 ms a step.

A settling run of 550 ns on the whole transistor deck therefore projects to about 27,000 s, 7.4 hours a corner, far beyond 30 minutes. The loop bench takes the two-run form: a settling run with the DCO, the ILFD and the divider behavioural in the digital domain (one XSPICE oscillator at the divided rate, driven by the logic's fine code through the fine table measured at the corner), and ten reference cycles of the whole transistor deck started in lock.

## Cost of the parts that remain transistors

The settling run keeps refbuf, tdc and ld_window as transistors, about 700 instances. Its steps are set by the activity around the reference and divided-clock edges, not by the maximum step: a 9.25 ns deck took 136 s at a 10 ps maximum step, 129 s at 20 ps and 122 s at 50 ps. The TDC's 16 StrongARM samplers and the lock window's flops hold most of the instances.

## Time of each run at tt

Measured with `signoff sim signoff/henclockgen.toml loop --corner tt` on an 8-core machine. The two closed-loop runs go side by side, one ngspice thread each, and so does the TDC transfer beside the DCO and ILFD search. The whole bench took 40 min 23 s of wall time and 69 min 44 s of CPU.

| run | wall time |
|---|---|
| DCO search, 4 band probes at fine 128 and 5 fine codes at the chosen band | 1 min 44 s |
| ILFD search, 4 free-running codes and the divide-by-2 check with the divider | 1 min 35 s |
| TDC transfer, 10 offsets (first tried at a 10 ps step, then at 5 ps), beside the two searches | 2 min 57 s |
| logic build through vlnggen | 18 s |
| settling run, placement pass (9.25 ns) | 1 min 50 s |
| settling run, 72 reference cycles (298 ns) | 33 min 36 s |
| transistor run, placement pass (9.25 ns) | 3 min 45 s |
| transistor run, ten reference cycles (52 ns) | 22 min 38 s |

The bench is therefore far over its budget of 15 core-minutes at a corner, and stands in the pending list. The settling run is the longer one, and most of its time goes to the TDC's samplers and the lock window's flops. A TDC with a single line of non-inverting taps and true single-phase flip-flops, and a smaller lock window, are the planned cut. A first candidate of that kind (230 and 58 instances against 520 and 176) ran a 20 ns transient of TDC, lock window and refbuf in 52 s against 92 s at tt, 1.7 times faster, because it needs about a third more Newton iterations after each reference edge. Its tap delay is then set mostly by the line's own gates rather than by the varactor units, which undoes the cancellation between the DCO's fine step and the TDC step (design review R4), so it is not adopted. At ss and ff the bench measures the DCO and ILFD presets only and makes no closed-loop run yet, so those corners cost a few minutes each.

## Time of the whole CI run

`.ci/run` on a clean clone with an empty HOME, on an 8-core machine, took 46 min 8 s of wall time and 84 min 40 s of CPU, of which `signoff run` took 45 min (its spec check 2,721 s). The loop bench took 36 s at ss, where the DCO's band probes stop it because 8.0 GHz is out of range, and 3 min 26 s at ff, where it finds the presets (band 18, fine 173, ILFD code 8) and makes no closed-loop run. The run on two cores was not timed; with the two closed-loop runs of tt side by side it should take about as long, but that is an estimate.

After these runs the DCO search was changed to probe the two ends of its range, (0, 0) and (31, 255), with bands 4, 14 and 24 at fine 128 in between, so that a target outside the probes is outside the DCO's reach. At tt this chose the same band 28, fine 222 and ILFD code 13, and at ff the same band 18, fine 173 and ILFD code 8, so the closed-loop decks are unchanged. The search now makes one more transient than before, which was not timed separately.
