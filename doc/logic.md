# Loop logic

The logic runs on ref (250 MHz) alone. The TDC taps, the lock window outputs and the comparator output are launched by ref and captured on its falling edge. The PI filter computes its new fine code in the remaining half cycle and registers it on the next rising edge, so the loop has one cycle of latency. Reset is asserted asynchronously by rst_n low and released on ref through a two-flop synchroniser, so the logic leaves reset on the second rising edge after rst_n rises.

The first cut contains the PI filter (`hcg_pi`), the lock detector (`hcg_lock`) and the co-simulation wrapper (`hcg_cosim`). The sequencer, frequency detector, SAR, band stepping, DCC search and register block are not in yet. Until they are, the wrapper holds their outputs at presets given as module parameters.

## PI filter

`hcg_pi` turns each TDC sample into a reading r from -8 to +8 and runs a proportional-integral filter on it. A positive reading means the divided clock is early, so the DCO is fast and the fine code must fall.

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock |
| rst_n | in | reset, asserted low, already released on ref |
| hold | in | freezes the integrator, the dither and the fine code |
| q[15:0] | in | TDC thermometer, captured on the falling edge |
| reading[4:0] | out | signed reading of the last captured sample |
| fine[7:0] | out | fine code, registered on the rising edge |
| sat_hi, sat_lo | out | integrator at its upper or lower end |

### Reading

q[k] is high when the rising edge of div had passed tap k+1 when ref rose. The set point is eight ones, which reads zero. The reading is clipped at the ends of the line rather than discarded.

| q pattern | reading |
|---|---|
| ones at the low taps, zeros at the high taps (rising edge in the line) | number of ones less 8 |
| all ones | +8 |
| all zeros | -8 |
| zeros at the low taps, ones at the high taps (falling edge in the line) | -8 |

A falling edge in the line means the rising edge went by more than half a period before ref, so the next rising edge is less than half a period away and div is late. Decoding it as -8 joins the all-zeros case, and the sign of the reading is right over the whole reference period. The decode looks at q[15] and q[0] to tell the cases apart and counts ones only when q[15] is low, which tolerates bubbles in the rising edge.

### Filter and dither

The integrator acc holds the fine code with FRAC fractional bits. KP and KI are in fine codes per TDC step, scaled by 2^FRAC. On every rising edge, unless hold is asserted:

| quantity | update |
|---|---|
| acc | acc - KI r, clamped to 0 .. 255 x 2^FRAC |
| level | new acc - KP r |
| fine | integer part of level + residue, clamped to 0 .. 255 |
| residue | fractional bits of level + residue |

The residue is a first-order error-feedback dither, so over 2^FRAC cycles at a constant level the fine code averages exactly the level. sat_hi and sat_lo are asserted while acc sits at 255 x 2^FRAC or at 0. Reset loads acc with FINE_PRESET and clears the residue. The capture register resets to the set point pattern, so the first cycle after reset reads zero.

| parameter | default | meaning |
|---|---|---|
| FRAC | 8 | fractional bits of acc, KP and KI |
| KP | 576 | proportional gain (2.25 fine codes per TDC step) |
| KI | 16 | integral gain (0.0625 fine codes per TDC step) |
| FINE_PRESET | 128 | fine code loaded at reset |

The gain defaults are starting values. The register block will scale them as 1/N2 once it is in.

## Lock detector

`hcg_lock` samples in1 and in2 on the falling edge of ref. The lock flag rises on the rising edge that follows the 32nd consecutive sample with in1 high, and falls on the rising edge that follows the 4th consecutive sample with in2 low. Runs are counted from reset release. A loss clears the in1 run, so a relock needs 32 new samples.

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock |
| rst_n | in | reset, asserted low, already released on ref |
| in1, in2 | in | lock window outputs (within dT and 2dT) |
| locked | out | lock flag |
| count[5:0] | out | current run of in1 high samples, saturating at 32 |

## Co-simulation wrapper

`hcg_cosim` is the top that ngspice's d_cosim loads, built by Verilator through the vlnggen script. Because vlnggen reorders ports, the wrapper has one input vector and one output vector. It contains the reset synchroniser, one `hcg_pi` and one `hcg_lock`. hold is tied low.

| parameter | default |
|---|---|
| BAND_PRESET | 16 |
| FINE_PRESET | 128 |
| ILFD_PRESET | 8 |
| N_PRESET | 15 (N2 = 16) |
| DCC_PRESET | 16 |
| KP | 576 |
| KI | 16 |
| START_CYCLES | 4 |

Each parameter is an `int`, so a bench can set it with Verilator's -G option (for example `-GKP=1024`).

After reset release the wrapper holds the PI filter at its preset and keeps the lock detector in reset for START_CYCLES reference cycles, while the DCO, the ILFD and the divider start. This stands in for the sequencer's hand-over. The first TDC sample that reaches the filter is the one launched by the reference edge on which the hold ends.

| vector | bits | signal | state in this cut |
|---|---|---|---|
| din | 0 | ref | used |
| din | 1 | rst_n | used |
| din | 17:2 | TDC q[15:0] | used |
| din | 18 | in1 | used |
| din | 19 | in2 | used |
| din | 20 | comparator q | not read |
| din | 21 | divq_i | not read |
| din | 22 | divq_q | not read |
| dout | 7:0 | fine[7:0] | driven by the PI filter |
| dout | 12:8 | band[4:0] | held at BAND_PRESET |
| dout | 16:13 | ILFD code[3:0] | held at ILFD_PRESET |
| dout | 20:17 | n[3:0] (N2 - 1) | held at N_PRESET |
| dout | 21 | sync | held low |
| dout | 22 | dco_en | low in reset, high after release |
| dout | 27:23 | DCC code[4:0] | held at DCC_PRESET |
| dout | 28 | comparator clock | held low |
| dout | 29 | detector rst | held high |
| dout | 30 | detector chop | held low |
| dout | 31 | lock flag | driven by the lock detector |

d_cosim numbers the bits of each vector from the most significant one. Index i of the d_cosim input list is din[22 - i] and index i of the output list is dout[31 - i], so an instance lists its input nodes from divq_q down to ref and its output nodes from the lock flag down to fine[0].

The held levels assume that the divider counts while sync is low, that the StrongARM comparator precharges while its clock is low, and that the duty detector's integrator is cleared while rst is high.

Verilator is two-state and sees no falling edge on a reset that is low from time zero. The registers then take their reset values on the first rising edge of ref while rst_n is low, and the outputs read zero until that edge. A co-simulation must therefore hold rst_n low across at least two rising edges of ref.

## Sequencer rules for the parts still to come

The loss-of-lock check on the band must allow the permitted map error (half the ILFD's lock range, in bands) plus one band of code rounding, because one ILFD code spans two bands and a target midway between codes adds a band. A restart caused by that check counts as a retry, so a search that keeps ending in the same false lock still reaches cal_fail after three retries. The model's cold starts must require that lock holds after it is declared, not only that it was reached.

A band step during tracking moves the integrator by exactly 180 fine codes, the number of fine units in one coarse step of the DCO's bank.

## Verification

| bench | cases |
|---|---|
| PI testbench (Icarus) | decode of all ones, all zeros, eight ones, the falling edge pattern and a bubble, sign of the reading over one reference period in 10 ps steps, sign and size of the correction, one cycle of latency, dither average over 256 cycles, hold, clamp and saturation flags at both ends |
| lock testbench (Icarus) | lock on exactly the 32nd sample counted from reset release, no lock when in1 drops after 31 samples, loss on the 4th consecutive in2 low but not on 3 or on a broken run, relock after a loss, wrapper outputs free of x and z at power-up, in reset and after it, held presets and dco_en |
| co-simulation smoke deck (ngspice, d_cosim) | dco_en in and after reset, fine code before, at and after a step of the reading to +2, the falling edge pattern, lock flag low |

Each bench ends with a line `N passed, N failed`, and a failed case stays in the bench. `make rtl-test` runs all three and fails on any failed case. `make rtl-lint` runs Verilator's lint with -Wall on every module and a Yosys synthesis of `hcg_cosim`.
