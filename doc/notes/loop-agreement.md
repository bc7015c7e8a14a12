# Loop bench: model against transistors at ff

## Symptom

In a clean-clone sign-off run, step_error_pct was 6.97 % at tt, 5.92 % at ss and 63.7 % at ff. At ff the ten-cycle transistor run went from -30.0 to +10.0 ps while the model went from -30.0 to -9.1 ps. Read cycle by cycle, the transistor run moved about 2.1 ps a cycle faster than the model from the second cycle on and kept drifting after it crossed zero, which is the mark of a frequency offset and not of a loop gain or TDC error.

## Cause

The DCO in the whole transistor deck ran 5.5 MHz (0.07 %, about 3.3 fine codes) above the fine table that the DCO search measured. That was read from the run's own waveform by measuring the DCO over each reference cycle against the table at the fine code of that cycle. The offset was +5.1 to +5.6 MHz in every cycle at ff, and -0.02 to -0.15 MHz at tt and ss.

The offset comes from the time step, not from the circuit. At ff the placement pass and the transistor run stopped at a 2 ps maximum step and were rerun at 1 ps, while the fine table was measured at 2 ps. Trapezoidal integration makes the ring run slow at a large step. Short decks of the DCO with its ILFD and DCC at band 20, fine 174, cut from the same run's folder:

| corner | deck | maximum step | DCO (GHz) |
|---|---|---|---|
| ff | ILFD at code 8, divider as its input capacitance (the table's deck) | 2 ps | 7.99914 |
| ff | the same | 1 ps | 8.00515 |
| ff | the same | 0.5 ps | 8.00668 |
| ff | ILFD at code 10 with the divider (the preset's load) | 2 ps | 7.99899 |
| ff | the ILFD lock check of that run (code 10, divider) | 1 ps | 8.00535 |
| tt | ILFD at code 12, divider as its input capacitance | 2 ps | 7.99915 |
| tt | the same | 1 ps | 8.00460 |

The ILFD's code and the divider move the DCO by less than 0.2 MHz. Halving the step raises the ring by 5.5 to 6 MHz at both corners, so the table and the transistor run agree only when they ran at the same step, which was the case at tt and ss.

## Fix

The bench now measures the transistor run's DCO at its held preset (from the reference edge before the first sample to the first code change, about 50 DCO cycles) and scales the model's fine table by its ratio to the table at the preset. It prints the scale and the offset as a comment line. The bench fails if the fine code leaves its preset in that window. The loop, its gains and the row are unchanged.

The model's step response on the ff figures of the clean-clone run with the table scaled by 8.00515/7.99914 follows the transistor run within 0.5 ps over the ten cycles (1.7 % of the step, against 63.7 % unscaled):

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors (ps) | -30.0 | -27.5 | -21.7 | -16.5 | -11.4 | -6.3 | -2.0 | 1.5 | 4.8 | 7.5 | 10.0 |
| model, table as measured (ps) | -30.0 | -30.4 | -27.3 | -24.3 | -21.3 | -18.3 | -16.1 | -14.0 | -12.6 | -10.5 | -9.1 |
| model, table scaled (ps) | -30.0 | -27.4 | -21.3 | -16.2 | -11.0 | -5.8 | -1.5 | 2.0 | 4.7 | 7.3 | 9.9 |

The ff transistor run overshoots because the 5.5 MHz offset is a real frequency error for the loop at the start: the integrator had not yet absorbed it in ten cycles. The overshoot is therefore a property of the preset, not of the loop's damping.

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | model run outside the bench on the ff figures of the clean-clone run, table scaled to the DCO of the transistor run | 1.7 % of the step over the ten cycles |
| 2 | the loop bench at ff with the scaling (the runner's environment on a copy of the committed sources, 58 min 8 s of wall time, 95.8 core-minutes) | step_error_pct 5.66 % (the table scaled by 1.00069, 5.51 MHz); every other figure as in the clean-clone run, with settle_locked and tran_correct 1 |
| 3 | the model outside the bench on the tt and ss figures of the clean-clone run, each table scaled to its transistor run's DCO at the preset (0.11 MHz and 0.08 MHz below the table) | 6.03 % at tt and 7.24 % at ss, against 6.97 % and 5.92 % unscaled |

In the bench run the model trails the transistors by 0.2 to 1.7 ps from the second cycle on, as at tt and ss.

## Every corner at 2 ps

Since the divider's series nodes carry their diffusion (notes on the loop decks at ff and the divider's series nodes), both whole-deck runs at ff run at 2 ps. The DCO of the transistor run still lay 3.63 MHz above the fine table at the preset (scale 1.00045) in the loop bench at ff at commit e434d52. The offset comes from the integration's tolerance, not from the circuit: ngspice lowers trtol to 1 in decks with XSPICE devices, and the ILFD lock-check deck of the same run read the DCO at 7.99919 GHz as built and at 8.00301 GHz with `trtol=1`, both at 2 ps. Measured cycle by cycle over the ten-cycle run, the DCO then followed the scaled table within 0.12 MHz at every fine code the loop chose (174 to 178).

In that run the model trailed the transistors from the third cycle on and reached 3.5 ps behind at cycle 9, so step_error_pct was 11.7 % (5.7 % in the earlier ff run at 1 ps). The transistor run went from -30.0 to +4.8 ps and the model to +1.3 ps. The gap is smaller than one TDC step (5.33 ps), and with the DCO on its table in every cycle it lies in the codes that the two loops chose. The transistor run's TDC words were not written out, so it is not known in which cycle the two readings first differ.
