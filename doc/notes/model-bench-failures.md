# Model bench failures

| run | what broke | cause | fix |
|---|---|---|---|
| model bench at tt | the bench stopped after 21 minutes of block measurements with "the fine table is not monotonic at code 32" | the DCO's fine table, built from its measured bit weights, falls at the carry into bit 5, and the block check asked every step to rise | a step of the wrong sign is the DCO's own DNL, so the model now simulates it as measured and asks only that code 255 runs above code 0. The bench also records its block figures in its run folder before checking them, so the model can be rerun on them |
| model bench at ss | drift_lost_lock = 1, with 141 band steps and the phase error reaching 3.6 ns | 8.0 GHz lies at band 30 at ss, so a drift of 3 bands down in frequency needed bands above 31 | the drift case now drifts at most 3 bands each way and stays half a band inside the bands the DCO has on that side. At ss it drifts 1.38 bands down and 3 bands up, and holds lock |
| phase-step response | the first filtered edge read 30.47 ps late, not 30 ps | the placement pass moved every reference edge from the first one, while the DCO was still stopped, so the ILFD ran free for a longer first interval and the divided clock moved by a different amount than the reference | the reference edges are moved from two edges before the first filtered one, once the DCO runs at its preset, and the placed error is checked to within 0.01 ps |
| model bench at tt on a copy with the fine-unit fault | the bench exited with status 1 after 1,368 s and printed no bw_mhz, so sign-off would count the fault as not caught | the step response and the jitter run stopped the bench when the loop held no lock at N2 = 13 and 16, as if a simulation had failed | a run that needs a lock now reports a missing lock apart from a failed simulation. The bench then takes bw_mhz and peaking_db of such a channel from the linear loop on the measured blocks and the logic's gains, counts a start that never locks as 80 us in lock_us, and a drift case with no lock as a lost lock, and says so in its output. On the recorded fault figures it printed bw_mhz = 43.9 and exited with status 0 |
| model rerun on the records at tt, ss and ff | every row passed, but with gains written to the register block and map_offset taken from each corner's own blocks, which one set of constants in the chip cannot match | the bench judged a tuned model, not the logic | every run reads the logic's reset values back from hcg_ctrl and uses them, and the cold starts take map_offset from MAP_OFFSET_RESET - 2 to + 2 |
| model bench at ss on a copy with the fine-unit fault, in a clean-clone sign-off run | the bench exited with status 1 after printing bw_mhz = 36.1, so sign-off counted the fault as not caught | with the unit four times too large, W is 44 and 8.0 GHz lies at band 31, fine 254, so the drift case had no room to drift down and its drift up fitted inside the fine bank with no band step, and both stopped the bench as if it had failed | a drift with no room, a lock outside the DCO's range and a drift that makes no band step now count as a lost lock (drift_lost_lock = 1), which fails the case instead of stopping the bench. The model rerun on that run's block record printed bw_mhz = 36.1 and exited with status 0, and on the healthy tt record it printed the same figures as before (drift_lost_lock = 0) |
| model bench at tt on a copy with the fine-unit fault | the bench's own process took 116 s of CPU (149 s of wall time in the model) against 4.5 s for the bench on the design | each cycle of a run to lock rescanned every lock flag of the run so far, so a start cost the square of its length, and with the fault 1,030 of the 1,120 cold starts ran their whole 20,000 cycles without a held lock | the flag's run is counted as the cycles come, and the fine table is searched by bisection instead of code by code. The model prints the same lines, and the fault's run took 13.6 s of CPU outside ngspice (notes on the loop model, Bench time) |
