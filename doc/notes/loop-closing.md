# Closing the loop: what broke on the way

The loop was closed in two stages rather than one block at a time. The settling run (DCO, ILFD and divider behavioural, refbuf, tdc and ld_window as transistors, the Verilated logic through d_cosim) came first, and then the whole transistor deck. Swapping the DCO, the ILFD and the divider in one at a time was not done separately; the ten-cycle transistor run swaps all three together.

| stage | what broke | cause | fix |
|---|---|---|---|
| settling run | the operating point of the TDC deck failed | the samplers' latches are bistable, so Newton has no unique DC answer | every loop deck starts from `uic` with the supplies on, and the latches settle in the first picoseconds |
| settling run | transients stopped with "timestep too small" at a reference edge | the default charge tolerance of the step control | `chgtol=1e-17` and a rerun at half the step (see the note on step control) |
| settling run | the phase error grew from 30 ps to 75 ps in ten cycles | the run used an assumed fine table whose 8 GHz code was 250, not the preset of 218, so the loop had to pull 0.25 % of frequency with a saturated reading | the bench measures the fine table at the preset band before the run; with it the loop settles to under 4 ps |
| Verilated logic | the ILFD check took a 4.5e-4 frequency ratio error as locked | a frequency ratio over 2 ns cannot tell a pulled ILFD from a locked one | the check counts DCO cycles in every ILFD cycle and asks for exactly 2 |
| build | the bench linked before the measurement library under `make -j2` | mk/loop.mk is read before mk/meas.mk, so the library's variable was still empty in the prerequisite list | the prerequisite names the library by its path |
| logic build | the first build around hcg_ctrl would have started the SAR search instead of tracking | the bench passes each setting only if the wrapper declares that parameter, and its pattern took `parameter int` only, so `parameter bit TRACK_AT_RESET` was skipped | the pattern takes any parameter type; the run was stopped before its closed-loop runs |
| settling run | the run started 19.3 ps late instead of 30 ps | the d_osc's initial phase comes from a behavioural probe and the div drive delay of the TDC deck, and comes out about 11 ps early; the cause was not found | none yet; the run still starts from a phase error and the bench prints the start error |

