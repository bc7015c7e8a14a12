# Loop bench at tt, ss and ff

## Blocks at each corner

The TDC and the lock window were measured with `measure_tdc` (schematic, refbuf, tdc and ld_window as the loop wires them), through `build/tb/tdc_probe` at ss and ff and inside the loop bench at tt. Offsets are ref_in after div, and the window centre is given against the set point. These figures predate the DTC. With the DTC in the reference path the set point also holds the DTC's delay at the logic's dither-off code (notes on the loop bench with the DTC).

| corner | set point (ps) | step (ps) | window centre (ps) | dT (ps) | 2dT (ps) |
|---|---|---|---|---|---|
| tt | 29.61 | 6.27 | +0.46 | 17.96 | 39.16 |
| ss | 35.35 | 8.02 | +1.72 | 23.94 | 47.91 |
| ff | 27.13 | 5.33 | -1.37 | 15.00 | 33.10 |

The step at ss is 1.28 times the tt step and at ff 0.85 times, as the line's drive moves. The loop bench divides the DCO's measured fine gain by it and prints the gain per reference cycle against the tt design value (`loop_gain_relative`), which must stay within 0.69 to 1.27 for the bandwidth and peaking rows.

## Gains

KP and KI at N2 = 16 are fixed in the bench, as the logic's gain table fixes them, and the same at every corner. They come from the tt run below: K_fine = 1.694 MHz a code at band 24 and 8.0 GHz, a step of 6.27 ps, so one code moves the divided edge by 0.1351 of a TDC step each reference cycle. A type-2 loop with one integrator and one proportional path (continuous-time approximation, 5 MHz, damping 1.1) then needs KP = 198 and KI = 4.28, and KI is rounded to 4 (7 % low). The one cycle of latency is not in this approximation, so the bandwidth and peaking rows rest on the model.

## Closed loop

`make run-bench COMMAND=build/tb/loop CORNER=<corner>`, settling run and ten-cycle transistor run side by side. The logic is `hcg_cosim` around hcg_ctrl with TRACK_AT_RESET, built from every file in `rtl/`.

| figure | tt | ss | ff |
|---|---|---|---|
| presets (band, fine, ILFD code) | 24, 159, 12 | 30, 97, 14 | 20, 174, 10 |
| W (fine codes a band, measured) | 179.8 | 179.9 | 179.8 |
| K_fine at the preset (MHz a code) | 1.694 | 1.855 | 1.676 |
| loop_gain_relative (gain per cycle against tt) | 1 | 0.856 | 1.164 |
| settling run: start error, lock cycle, cycles held, final error | -19.3 ps, 35.0, 37.0, -1.1 ps | -20.4 ps, 32.0, 40.0, -0.3 ps | -17.5 ps, 35.0, 37.0, -1.5 ps |
| settle_locked | 1 | 1 | 1 |
| transistor run: DCO cycles in each divided cycle | 32 to 32 | 32 to 32 | 32 to 32 |
| transistor run: error at the first and last cycle | -30.0 ps, -7.6 ps | -29.9 ps, -9.8 ps | -30.0 ps, +10.0 ps |
| tran_correct | 1 | 1 | 1 |
| spur_dbc (transistor run) | -65.5 | -59.8 | -58.2 |
| power_mw (transistor run, analog blocks, logic not included) | 3.98 | 2.64 (printed as a comment) | 6.12 (printed as a comment) |
| step_error_pct (model against the transistor run) | 9.95 | 7.03 | 5.66 |

At tt the run used KP = 198 and KI = 4, computed from the same run's K_fine and step. The step error at tt comes from the model's `phase_step_response` called on the tt figures of that run, outside the bench, because that run's program did not yet call the model. At both corners the model is 1.3 to 3.0 ps later than the transistors from cycle 4 on, so its loop corrects a little more slowly. The ff column comes from a later run of the bench, with the logic's own gains (179 and 4) and the model's fine table scaled to the transistor run's DCO at the preset. At ff both whole-deck runs were rerun at a 1 ps step, and the transistor run then starts 5.5 MHz above the table, so it overshoots to +10.0 ps in ten cycles (notes on the loop's model agreement).

At ss the gain per reference cycle is 0.856 of tt, because the TDC step grows by 1.28 and the fine gain only by 1.10. The shared unit sets only about half of the tap delay, so only part of the spread cancels. The ratio lies inside the 0.69 to 1.27 that the loop tolerates.

The settling run starts 19.3 ps late instead of 30 ps. Its reference is placed by the transistor run's probe, and the behavioural divider's phase by a d_osc initial phase computed from a probe of the behavioural part alone, and that computation comes out about 11 ps early. The cause was not found. The transistor run starts at -30.0 ps as intended.
