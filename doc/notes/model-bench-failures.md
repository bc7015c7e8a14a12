# Model bench failures

| run | what broke | cause | fix |
|---|---|---|---|
| model bench at tt | the bench stopped after 21 minutes of block measurements with "the fine table is not monotonic at code 32" | the DCO's fine table, built from its measured bit weights, falls at the carry into bit 5, and the block check asked every step to rise | a step of the wrong sign is the DCO's own DNL, so the model now simulates it as measured and asks only that code 255 runs above code 0. The bench also records its block figures in its run folder before checking them, so the model can be rerun on them |
| model bench at ss | drift_lost_lock = 1, with 141 band steps and the phase error reaching 3.6 ns | 8.0 GHz lies at band 30 at ss, so a drift of 3 bands down in frequency needed bands above 31 | the drift case now drifts at most 3 bands each way and stays half a band inside the bands the DCO has on that side. At ss it drifts 1.38 bands down and 3 bands up, and holds lock |
| phase-step response | the first filtered edge read 30.47 ps late, not 30 ps | the placement pass moved every reference edge from the first one, while the DCO was still stopped, so the ILFD ran free for a longer first interval and the divided clock moved by a different amount than the reference | the reference edges are moved from two edges before the first filtered one, once the DCO runs at its preset, and the placed error is checked to within 0.01 ps |
