# Loop logic

The loop logic is one synthesisable block, `hcg_ctrl`, clocked by ref (250 MHz) alone. It calibrates the ILFD by a 4-bit SAR search driven by a digital quadricorrelator frequency detector, relocks the loop after each bit, and then tracks with a PI filter on the TDC, stepping the DCO's coarse band when the integrator saturates. The TDC is dithered through the DTC in the reference path, and the dither is subtracted from the reading again with a learned ratio of the DTC's LSB to the TDC's step. The logic also detects lock and loss of lock, runs the duty-cycle corrector's search once the loop is locked, and holds a small register block. The C++ loop model and the logic bench both run `hcg_ctrl` itself, and `hcg_cosim` wraps it for ngspice's d_cosim.

| module | function |
|---|---|
| `hcg_ctrl` | top: reset release, register block, sequencer, FD, SAR, PI filter, lock detector, DCC search |
| `hcg_seq` | sequencer and reset controller |
| `hcg_fd` | quadricorrelator frequency detector |
| `hcg_sar` | 4-bit search with the final neighbour pick |
| `hcg_pi` | PI filter, band stepping and fine-code dither |
| `hcg_lock` | lock and loss-of-lock detector |
| `hcg_dcc` | DCC search, chopped, with a rounded midpoint |
| `hcg_dtc` | DTC code in integer mode, its dither, the subtracted term and the ratio's update |
| `hcg_regs` | registers and the gain table |
| `hcg_cosim` | d_cosim wrapper with one input vector and two output vectors |

## Clocking and reset

Analog outputs that ref launches (TDC q, in1, in2, the comparator) are captured on the falling edge of ref. The TDC and the lock window are sampled by ref_d, the reference delayed by the DTC, and the DTC code for edge k + 1 is registered on the falling edge of cycle k, after edge k has left the DTC. The PI filter decodes q as it arrives and captures the reading, its sign and its magnitude on the falling edge, runs the integrator and the proportional path in the remaining half cycle, and registers its code on the next rising edge, so the loop has one cycle of latency. Its gain tables hold the multiples of the gains by every magnitude and depend only on rising-edge state, and the outcomes of the band step are summed side by side (notes on the PI filter's half-cycle path). divq_i and divq_q pass through two-flop synchronisers on the rising edge.

rst_n is asserted asynchronously and released on ref through a two-flop synchroniser, so the logic leaves reset on the second rising edge after rst_n rises. Every flop of the block is reset by the synchronised reset. The search reset that the sequencer applies after a loss of lock, a false lock or a restart is a state of the sequencer (RESET), not a second reset net.

Verilator is two-state and sees no falling edge on a reset that is low from time zero. A co-simulation must hold rst_n low across at least two rising edges of ref.

## Ports

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock |
| rst_n | in | reset, asserted low asynchronously |
| q[15:0] | in | TDC thermometer |
| in1, in2 | in | lock window outputs (within dT and 2dT) |
| divq_i, divq_q | in | divider quadrature at div/4, divq_i leading |
| cmp_q | in | StrongARM comparator decision |
| reg_write | in | register write strobe, sampled on the rising edge |
| reg_address[3:0] | in | register address |
| reg_write_data[15:0] | in | register write data |
| reg_read_data[15:0] | out | register read data, combinational from reg_address |
| fine[7:0] | out | DCO fine code |
| band[4:0] | out | DCO coarse band |
| ilfd_code[3:0] | out | ILFD switched-load code |
| n[3:0] | out | divider ratio, N2 - 1 |
| sync | out | holds the divider while high, released on a rising edge of ref |
| dco_en | out | DCO enable |
| dcc_code[4:0] | out | DCC code |
| dtc_code[9:0] | out | DTC code, from the falling edge, for the next edge of ref |
| cmp_clk, det_rst, det_chop | out | comparator clock, duty detector reset and chop |
| locked | out | lock flag |
| cal_fail | out | calibration failed after three retries |
| state[3:0] | out | sequencer state |

## Parameters

| parameter | default | meaning |
|---|---|---|
| BAND_STEP | 180 | fine codes in one coarse band (the DCO's W) |
| N2_RESET | 16 | N2 at reset |
| BAND_PRESET | 16 | band at reset |
| FINE_PRESET | 128 | fine code at reset and at the start of a relock |
| ILFD_PRESET | 8 | ILFD code at reset |
| DCC_PRESET | 16 | DCC code at reset |
| MAP_OFFSET_RESET | -1 | map_offset at reset, signed, in bands |
| KP_AT_16 | 179 | proportional gain at N2 = 16, in 2^-8 fine codes per TDC step |
| KI_AT_16 | 4 | integral gain at N2 = 16, same unit |
| TRACK_AT_RESET | 0 | track from the presets after every reset, with no calibration |
| FD_GAIN_AT_16 | 37 | fine codes per FD count of a 128-cycle window, at N2 = 16 |
| BAND_GAIN_AT_16 | 53 | bands per FD count of a 128-cycle window, in 2^-8, at N2 = 16, used by the band check when a relock gives no gain of its own |
| EARLY_STOP_COUNT | 19 | largest FD count magnitude for which the search may stop early |
| B_CHECK | 3 | whole bands allowed between a lock and the expected band |
| GEAR_CYCLES | 4 | clipped TDC readings in a row, in PHASE, after which the gear shift acts |
| GEAR_SHIFT | 3 | the gear shift multiplies Kp and Ki by 2^GEAR_SHIFT, and 0 turns it off |
| DTC_BASE | 32 | DTC code that the fractional mode's g (1 - residue) and the dither are added to |
| G_AT_16 | 126233 | g, the ILFD period in DTC codes at N2 = 16, in 2^-8 codes (250 ps over the 0.507 ps LSB at tt, 493.1 codes) |
| RATIO_RESET | 5299 | r at reset, the DTC's LSB in TDC steps, in 2^-16 (0.507 ps over 6.27 ps at tt, 0.0809) |
| RATIO_SHIFT | 14 | the ratio's update moves r by 2^-RATIO_SHIFT of the subtracted reading |
| DITHER_STEP | 13 | DTC codes in one half of the dither, about one TDC step (12.4 codes at tt) |

KP_AT_16 and KI_AT_16 give the specification's bandwidth at every corner in the loop model with the DCO, ILFD and TDC figures measured at that corner. MAP_OFFSET_RESET centres the ILFD codes on the DCO's bands at tt and ss. The figures and the runs that made them are in the notes on loop gains and on the loop model.

The DTC parameters come from the DTC as measured by its own bench in sign-off runs at commit 8d43b8b (branch dtc).

| corner | DTC LSB (ps) | TDC step (ps) | r | one TDC step in codes | 13 codes in TDC steps |
|---|---|---|---|---|---|
| tt | 0.507 | 6.27 | 0.0809 | 12.4 | 1.05 |
| ss | 0.550 | 8.02 | 0.0686 | 14.6 | 0.89 |
| ff | 0.507 | 5.33 | 0.0951 | 10.5 | 1.24 |

g and r at reset are the tt figures. A half of 13 codes leaves the residual ripple of the subtracted dither's mean error near 0.3 ps at both ends.

The last four of the first group set the frequency mode and the band check. FD_GAIN_AT_16 and BAND_GAIN_AT_16 follow from the DCO's fine-code scale at 8 GHz at tt. They are fixed for every corner, because the chip cannot know its corner, and the band check measures the gain it uses in the relock. EARLY_STOP_COUNT keeps the target at least 5 % inside the top of the divide-by-2 range of the code that ends the search. With L the smallest upper half range over corners, in percent of the target, it is 128 (1 - 1.05 / (1 + L)) less one count for the FD's truncation, 19 for L = 25 %. The defaults fit the behavioural DCO of the logic bench.

## Sequencer

After reset the sequencer runs the search: for each bit from 3 down to 0 it measures the trial code with the DCO stopped, lets the SAR decide, and relocks the loop at the resulting code. When bit 3 clears, code 0 is measured before the relock, so that every relock of the search is on a code with a measure of its own. After bit 0 the neighbouring code is measured too, unless it has been measured already, the SAR keeps the code with the smaller FD count, and the loop relocks at it for the last time. A lock whose code is the one just measured and kept, with an FD count of at most EARLY_STOP_COUNT, ends the search early. Every lock on a code with a measure of its own is checked once against the expected band. The loop then tracks.

| state | code | dco_en | what happens | leaves for |
|---|---|---|---|---|
| RESET | 0 | low | search reset pulse of 4 cycles, band, fine and ILFD code at their presets, SAR cleared | MEASURE, or PRESET with TRACK_AT_RESET |
| MEASURE | 1 | low | ILFD free-running at the trial code, 8 cycles to settle, a 128-cycle FD window, then the SAR's decision | START, MEASURE for code 0 after bit 3 clears, for the neighbour after bit 0 or in place of a relock on a failed code, or START on the other code (retry) when that relock is the last |
| START | 2 | high | band = clamp(2 code + map_offset, 0, 31) and fine = FINE_PRESET, then 8 cycles to settle | FREQ |
| FREQ | 3 | high | frequency mode (below) | SYNC, or abandoned (MEASURE or START) |
| SYNC | 4 | high | sync high for 2 cycles, released on a rising edge of ref | PHASE |
| PHASE | 5 | high | PI on the TDC with the gear shift, lock detector counting, at most 1,024 cycles | CHECK, or abandoned (MEASURE or START) |
| CHECK | 6 | high | one cycle: band check, early stop | TRACK, MEASURE (next bit) or START (retry) |
| TRACK | 7 | high | PI on the TDC with band steps, DCC search at the first lock | RESET on loss of lock |
| FAIL | 8 | low | cal_fail high, held until a restart or rst_n | RESET on a restart |
| PRESET | 9 | high | start-up hold of 2 cycles with TRACK_AT_RESET | TRACK |

A write of N2 or of the restart bit sends the sequencer to RESET from any state and clears the retry count and cal_fail.

Every output to the analog blocks comes from a flop. sync is set and cleared with the state, so it is high for exactly the SYNC cycles. The ILFD code follows the state one cycle late, inside the 8 settling cycles of MEASURE and START.

### Frequency mode

Each window counts the FD over 128 cycles at first and over 512 cycles once a short window reads at most 2. At the end of a short window that reads c the integrator moves by g (-c + c^2 / 128) fine codes, with g the FD gain at the current N2. This is the second-order expansion of 128 (128 / (128 + c) - 1), the move that brings the count to zero when a fine code moves the period by a fixed step, and it holds for either sign of c (52.5 counts against an exact 58.2 at c = -40). A long window moves the integrator by -g c / 4. The PI filter then steps the band one band a cycle until the integrator is back inside 0 to 255. After the first change of sign of the count in a relock the moves are halved. The next window starts 8 cycles after the band stepping ends. A long window that reads at most 1 ends frequency mode, after its own move.

The attempt is abandoned when the divided ILFD no longer follows the DCO. This shows as a count of more than 2 that keeps its sign without shrinking, or as a long window that reads more than 16 after a short window of at most 2, because a followed move from there cannot leave more than a few counts. It is also abandoned after 12 windows. A code whose relock was abandoned or called false has failed, and a later relock in the same search on a failed code is not run. The sequencer measures the next bit instead, or retries if that relock was the last. A relock on the code that locked last starts from that lock's band and fine code, which the filter holds through the measure, and begins with a long window. A relock that fails after that lock overwrites the filter's codes, so it ends this warm start and the next relock on that code starts cold.

### Band check and early stop

The expected band is

expected = 2 code + map_offset + g (m + m^2 / 128), with m = -count,

where count is the code's own last 128-cycle measure and g the band gain in 2^-8 bands per count. The term m^2 / 128 is the second-order part of -r / (1 + r) with r = count / 128 and keeps an offset of 20 % within half a band.

The band gain moves with the corner (0.745 of tt at ss and 1.19 at ff for the behavioural model), so a fixed g would misplace an early stop's band by up to 2.6 bands. g is therefore measured in the relock. The first move F of a cold relock, made after a short window that read c1, is followed by a short window that reads c2. With the counts linearised as u = 4 (-c + c^2 / 128), the gain is

g = 1024 F / (BAND_STEP (u1 - u2)),

computed by a 12-step division during the next window. The gain is not taken when the move ended clamped at band 0 or 31, when u1 - u2 is under 32 (8 counts), when F and u1 - u2 differ in sign, or when g lies outside half to twice BAND_GAIN_AT_16 x 16 / N2. The last gain measured in the search is used, and the table's gain before any has been measured. A retry keeps it, and a search reset clears it.

The check compares positions in fine codes, so that neither the lock's fine code nor the fraction of the expected offset is rounded away. A lock at band b and fine code f is false when

|b BAND_STEP + f - (2 code + map_offset) BAND_STEP - FINE_PRESET - BAND_STEP g (m + m^2 / 128) / 256| > (B_CHECK + 0.5) BAND_STEP,

that is, when it lies more than B_CHECK whole bands from the expected band. The search register reads the expected band rounded to a whole band. A lock on a code without a measure of its own is not checked, but because code 0 is measured when bit 3 clears, every relock of the search is on a measured code.

| event at the end of a relock | intermediate bit | final pick |
|---|---|---|
| frequency mode abandoned, or no lock in 1,024 cycles | next bit | retry, counted |
| relock on a code that failed earlier in the search | next bit, not run | retry, not run, counted only when no other code is left |
| false lock | next bit, counted as a retry | retry, counted |
| good lock, code just measured and kept, count at most EARLY_STOP_COUNT | track (early stop) | track |
| good lock otherwise | next bit | track |

### Retry

A retry does not run the search again. It keeps the SAR's result, the measured band gain and the failed codes, and goes straight to START for one more relock, cold, with the band and fine code loaded for its code. The SAR keeps the other code of the final pair with that code's own FD count: the neighbour when the final pick compared the bit-0 trial with its neighbour, the code below when the search ends on code 15. The retry relocks on that code, with its count as the measure of the band check, when it has not failed. Otherwise it relocks on the final code again. This happens when the search ends on code 0 because code 0 is already fast, so that no code on the target's other side exists, and when both codes of the pair have failed.

| event | next relock | counted |
|---|---|---|
| false lock at an intermediate bit | none, the search goes on with the next bit and skips that code | yes |
| final relock abandoned or called false | the other code of the final pair, else the final code again | yes |
| final relock not run because its code failed earlier | the other code of the final pair | no, its failure was counted or was an abandoned intermediate relock |
| the same, with no other code left | the final code again | yes |

A relock that follows a retry is a final relock, so its own failure is a retry too. The event that would count a fourth retry sets cal_fail instead, and the sequencer holds in FAIL with the DCO stopped. A write of N2 or of the restart bit, and a loss of lock in TRACK, send the sequencer through RESET, which starts a new search with the retry count, the measured gain and the failed codes cleared.

### Shared arithmetic

Every product of the sequencer goes through one 8 x 8 squarer and one 11 x 12 multiplier, each product in a cycle of its own. The frequency-mode move and the band check both start from a count c through the same squarer and the same step -c + min(|c|, 255)^2 / 128, and every scaling by BAND_STEP puts the constant on the multiplier's narrow side.

| cycle | squarer and multiplier | result |
|---|---|---|
| a FREQ window ends | c^2 and g \|step\| of the window's count, with g the FD gain | the move added to the integrator in the same cycle, the first move and the window's offset for the band gain |
| the two cycles after a window that gives a band-gain sample | BAND_STEP dv, above and below bit 12 | the division's divisor and rounding term |
| CHECK | BAND_STEP \|2 code + map_offset\| | the expected position of the lock |
| any other cycle, in passes of three | m^2 and g \|m + m^2 / 128\| of the measured count, then BAND_STEP times that product, above and below bit 12 | the expected band's offset, in 2^-8 bands for the search register and in fine codes for the check |

The move is made on the cycle its window ends, as it was with a multiplier of its own, so frequency mode and the search keep their timing to the cycle. The move on adjust_fine is valid only in the cycle that adjust is high. The division starts two cycles after its window, so the measured gain is ready two cycles later than before. It is used only by the band check, which comes at least one long window (520 cycles) later.

The band check does not wait for the multiplier either. Its offset comes from the last complete pass, which trails a change of the measured count or of the gain in use by at most 10 cycles (a pass of 3, put back by a move and a division's setup). The measured count changes only at a decision in MEASURE or at a retry on the other code, and the measured gain at the end of a division, each hundreds of cycles before the next CHECK, so the check sees the offset it saw with multipliers of its own. map_offset, the code and the lock's position enter the check in its own cycle. A write of band_gain_at_16 while no gain has been measured reaches the search register and the check within 14 cycles, 4 of them in the register block. The offset in fine codes is held at 16 bits (182 bands), and a lock that far from the expected band is false either way.

### Tracking and loss of lock

The ILFD is built from the ring's stage, so it drifts with the DCO. In TRACK its code follows the DCO's position (BAND_STEP band + fine). When the position has moved 1.125 bands from where the code was set, the code steps by one in the same direction and its reference moves by two bands, which leaves a quarter of a band of hysteresis. The code stays within 0 to 15. With TRACK_AT_RESET the code stays at ILFD_PRESET.

The DCC search starts on the first cycle of TRACK with the lock flag high. A fall of the lock flag in TRACK (in2 low on 4 consecutive cycles) sends the sequencer to RESET, which holds for exactly 4 cycles, and a new search starts with the retry count cleared.

With TRACK_AT_RESET the sequencer leaves every reset through PRESET, which holds the filter at its presets for 2 cycles with the DCO running, and tracks with the presets and N2_RESET. The ILFD code stays at ILFD_PRESET and sync stays low. After a power-up reset dco_en rises on the second rising edge after rst_n rises, and the first TDC sample that reaches the filter is the one launched by the reference edge on which PRESET ends.

## Frequency detector

`hcg_fd` samples the synchronised divq_i and divq_q, which run through the quadrants 00, 10, 11, 01 as the divider advances, and subtracts a ref/4 counter. Each sample turns the difference by (f_div / f_ref - 1) quadrants, less than one for 0 < f_div / f_ref < 2, so a turn of +1 or -1 quadrant is counted and a turn of 2 is ignored. Over a window of W cycles the count is W (f_div / f_ref - 1), positive when the divided clock is fast, and one count resolves 1 / W of frequency (0.78 % at 128 cycles, 0.20 % at 512).

| port | direction | function |
|---|---|---|
| divq_i, divq_q | in | divider quadrature, asynchronous |
| start | in | starts a window, one cycle |
| long_window | in | 512 cycles instead of 128, taken at start |
| count[10:0] | out | signed count of the last window, held |
| done | out | one cycle after the last sample of a window |

## SAR

`hcg_sar` searches from bit 3 down. A trial whose count is at or below zero (the free-running ILFD divided by N2 is not faster than ref) keeps its bit. When bit 3 clears, code 0 is measured next. If code 0 is faster than ref too, nothing lower can be tried, so code 0 is final. Otherwise it may end the search early like any kept trial. After bit 0 the other code of the pair that brackets the target is compared: code + 1 when bit 0 was kept, else the code itself, which is compared on its earlier count when it has one and measured otherwise. The code with the smaller count magnitude wins, and a tie keeps the bit-0 trial. When bit 0 is kept on code 15 there is no neighbour and the search ends there. The SAR also keeps the code and count that set the expected band, which is the current code's own measure when it has one, and the code and count of the final pair's other code, the one not picked. On a retry onto it (take_other) that code and count become the SAR's code and measure, the search stays finished, and no other code is left. When the search ends on code 0 because code 0 is fast there is no other code.

## PI filter and band stepping

`hcg_pi` turns each TDC sample into a reading r from -8 to +8. q[k] is high when the rising edge of div had passed tap k+1 when ref rose, and the set point is eight ones.

| q pattern | reading |
|---|---|
| ones at the low taps, zeros at the high taps (rising edge in the line) | number of ones less 8 |
| all ones | +8 |
| all zeros | -8 |
| zeros at the low taps, ones at the high taps (falling edge in the line) | -8 |

A falling edge in the line means that the next rising edge is less than half a period away, so div is late, and the sign of the reading holds over the whole reference period. Ones are counted only when q[15] is low, which tolerates bubbles.

The integrator acc holds the fine code with 8 fractional bits. On every rising edge:

| condition | update |
|---|---|
| load | acc = load_fine, band = load_band, dither cleared |
| run | acc = acc - ki r, fine = integer part of (acc - kp r + residue), clamped to 0 .. 255, residue = its fraction |
| adjust | acc = acc + adjust_fine |
| acc above 255 and band below 31 | band + 1, acc - BAND_STEP |
| acc below 0 and band above 0 | band - 1, acc + BAND_STEP |
| acc outside 0 .. 255 at band 31 or 0 | acc clamped, sat_hi or sat_lo |

kp_cancel and ki_cancel are added to the level and to the integrator in every cycle with run high (the subtracted DTC dither, above). They are rising-edge state and join the sums ahead of the reading.

Without run the fine code is the integer part of acc and the dither is cleared. The residue is a first-order error-feedback dither, so at a constant level the fine code averages exactly the level over 256 cycles. A band step changes the band and the integrator on the same edge. kp and ki come from the gain table at the current N2.

### Gear shift

After sync the divided clock can be anywhere in the reference period, and frequency mode can leave the DCO a few tenths of a percent off (the R1 case of the logic bench takes 0.5 %). The TDC line spans only about 100 ps of the 4 ns period, so for most of the pull-in the reading is clipped at +8 or -8 and the filter sees only the sign of the error. At the 5 MHz gains (KP_AT_16 179, KI_AT_16 4) and without the gear shift, 36 of 60 such relocks in the behavioural model took more than 512 cycles to lock, and 2 ran past the 1,024-cycle timeout.

The filter therefore shifts gear while the reading stays clipped. In PHASE, with the lock flag low, a reading of +8 or -8 that follows GEAR_CYCLES - 1 clipped readings in a row is applied with kp and ki both multiplied by 2^GEAR_SHIFT (8 by default). The gains return to normal on the first reading inside the line, and the count restarts. The gear never acts in CHECK or TRACK, or while the lock flag is high, so the bandwidth and noise of the locked loop are those of the normal gains.

| condition | gains used |
|---|---|
| PHASE, lock flag low, clipped reading after GEAR_CYCLES - 1 clipped readings | kp x 2^GEAR_SHIFT, ki x 2^GEAR_SHIFT |
| otherwise | kp, ki |

The factor of 8 was chosen on a sweep of the R1 relock in the logic bench's behavioural model over N2 = 10 to 16, release phases from 0.1 to 0.9 of a period, and the DCO 0.5 % fast, on frequency or 0.5 % slow. Factors of 4, 8 and 16 gave at most 330, 234 and 2,359 cycles from the release to the lock flag. At 16 the integrator overshoots as the phase enters the line, and the phase hunts. The scaled gains are at most 4095, so the products in gear stay within the filter's widths for any value written to the register block.

## DCC search

`hcg_dcc` sets the 5-bit DCC code from the decisions of the duty detector and the StrongARM comparator. It makes a binary search for the flip code with the detector's inputs straight (det_chop low), then the same search with them swapped (det_chop high), and sets the code to the midpoint of the two flip codes, so the offset of the detector and the comparator cancels.

| port | direction | function |
|---|---|---|
| ref_clk | in | reference clock |
| rst_n | in | reset, asserted low |
| start | in | one-cycle pulse from a rising edge of ref, starts a search |
| cmp_q | in | comparator decision, high when det_p is above det_n |
| code[4:0] | out | DCC code, DCC_PRESET after reset |
| cmp_clk | out | comparator clock, ref gated by the search |
| det_rst | out | detector reset, asserted while no search runs |
| det_chop | out | detector input swap |
| done | out | asserted when a search has ended, cleared by start |

| parameter | default | meaning |
|---|---|---|
| DCC_PRESET | 16 | code from reset until the first search ends |
| SETTLE_CYCLES | 0 | whole reference cycles added before each decision |

Every register of the search changes on the falling edge of ref. cmp_clk is ref gated by a flag that changes on the falling edge only, so the comparator evaluates while ref is high and precharges while it is low, and the clock has no glitch. A decision made on a rising edge is read on the next falling edge, where the code also moves, which leaves the detector 2 ns to settle before the next decision. The search takes ten decisions (bits 4 to 0 straight, then swapped) and ends 40 ns after the falling edge that sees start.

In each bit the trial code has the bit set, and the bit is cleared when the duty reads high, which is cmp_q high with det_chop low or cmp_q low with det_chop high. The result of each half is the last code that reads low. With R0 and R1 the two results, the final code is (R0 + R1 + 2) >> 1, clipped at 31, which is the centre between the two flips rounded up. The sum is seven bits wide, so two flips at code 31 do not wrap to code 0. Both flips must lie inside the DCC's range for the offset to cancel.

Note that cmp_clk is derived from ref through a gate and the search uses falling-edge flops, so the flow's constraints need a generated clock for it.

## DTC code and dither

`hcg_dtc` sets the DTC code in integer mode and dithers it, so that the TDC's reading is linear and its limit cycle goes away. The TDC sees the dither through ref_d, and the logic takes it out of the reading again before the PI filter.

| port | direction | function |
|---|---|---|
| n2[4:0] | in | N2 from the register block |
| dither_on | in | dither and ratio update on |
| ratio_load, ratio_load_value[15:0] | in | write of r, in 2^-16 |
| run | in | the PI filter runs (PHASE, CHECK, TRACK) |
| reading[4:0] | in | the PI filter's raw reading, from the falling edge |
| kp[11:0], ki[11:0] | in | the gains in use |
| code[9:0] | out | DTC code, registered on the falling edge |
| kp_cancel[17:0], ki_cancel[17:0] | out | kp r (d + e) and ki r (d + e), in 2^-8 fine codes, signed |
| ratio[15:0] | out | r in 2^-16 TDC steps per DTC code |

### Code

g, the ILFD period in DTC codes, is G_AT_16 scaled by 16 / N2 with the register block's factors (410 to 256 in 2^-8). Integer mode holds the residue at one half, so

code = DTC_BASE + round(g / 2) + d, clamped to 0 .. 1023,

which is 32 + 247 + d at N2 = 16. The code is registered on the falling edge of ref. With the dither off, d = 0 and the code is DTC_BASE + round(g / 2). DTC_BASE leaves room for the fractional mode's DTC_BASE + g (1 - residue) + d. g at N2 = 10 (400 ps) is 789 codes at the LSB of tt and ff and 727 codes at ss, so the largest code is 32 + 789 + 12 = 833, which leaves 190 codes (24 % of g) below 1023, and the smallest is 32 - 13 = 19.

### Dither

The dither is uniform over two halves, d from -13 to +12 codes at DITHER_STEP = 13 (6.6 ps either way at tt and ff and 7.2 ps at ss, about plus and minus one TDC step). It is drawn as a half h (one bit) and a place p uniform over the half (0 to 12), d = DITHER_STEP h + p - DITHER_STEP. The bits come from an LFSR on x^31 + x^28 + 1, stepped 11 times a cycle. Its period is 2^31 - 1 cycles (8.6 s) at any number of steps that is not a multiple of the prime 2^31 - 1, so every cycle's 11 bits are fresh and the dither has no tone of its own anywhere in 10 kHz to 125 MHz. The place is the 10 fresh bits times DITHER_STEP over 1024, which gives each place 78 or 79 chances in 1024.

A half that spans one TDC step makes the TDC's mean response to the half a straight line whose slope is exactly r, for any phase error: averaged over the place, the TDC's rounding of x + r d is the rounding of a value spread uniformly over one step. The ratio is therefore learned from the half alone. A dither learned as a whole would fit a line to the TDC's staircase, and because the loop holds the phase error within a fraction of a step, r then settles about 9 % above the true ratio (notes on the DTC dither). The half is fixed in codes, so it spans 0.89 of a step at ss and 1.24 at ff, and there r settles a few percent below the true ratio (notes on the DTC's logic size).

### Subtraction

The PI filter's input is the reading less r (d + e), with e = round(g / 2) - g / 2 the rounding of the code, a constant in integer mode (0.45 codes at N2 = 16). The gear shift and the clipped reading keep using the raw reading. d of edge k + 2 is drawn on rising edge k, and the terms follow in rising-edge registers, so nothing is added to the filter's half cycle.

| rising edge | register | value, for edge |
|---|---|---|
| k | dither d, half h | k + 2 |
| k + 1 | r (d + e) = r d + (r e), 2^-8 TDC steps | k + 2 |
| k + 2 | kp r (d + e) = (kp r) d + (kp r e) and ki r (d + e) = (ki r) d + (ki r e), 2^-8 fine codes | k + 2 |

The code of edge k + 2 is registered on the falling edge of cycle k + 1.

Only the three products with d are formed every cycle: r d with the r of that cycle, as before, and (kp r) d and (ki r) d. d is a 5-bit integer, so each is a small product. The terms in parentheses come from one shared multiplier, which takes two bits of its narrow operand a cycle and forms five products in turn, 7 cycles each, in a round of 35 cycles. Its operands are taken when a product starts and its result is registered when it ends.

| product | narrow operand | held as | trails r by (cycles) |
|---|---|---|---|
| kp r | kp | 2^-5 of the cancel's unit (2^-13 fine codes) per code, 17 bits | 7 to 41 |
| ki r | ki | the same | 7 to 41 |
| r e | e in 2^-9 codes | 2^-25 TDC steps, 26 bits | 8 to 42 |
| (kp r) e | e, with kp r | 2^-5 of the cancel's unit, 17 bits | 28 to 62 |
| (ki r) e | e, with ki r | the same | 28 to 62 |

A lag counts the updates of r between the r that a term uses and the r that the previous form of the block used for the same term (the r before the rising edge that registers r (d + e) for that edge), and it runs through the round. kp, ki and e are taken with the same lags, but they change only on a write of N2 or of a gain, inside the search reset. After reset the five products are zero until their first round ends, 8, 15, 22, 29 and 36 cycles after the first rising edge out of reset, and a write of r reaches kp r and ki r within 42 cycles. r moves by 2^-14 of the subtracted reading a cycle, so even a reading of 8 steps of one sign in every cycle moves r by at most 41 x 8 x 2^-14 = 0.020 in a lag, which moves kp r (d + e) by at most 0.30 fine codes at the largest normal gain (Kp = 287 at N2 = 10). At lock the subtracted reading is mostly within a step, and the logic bench finds the products within 2 of 2^-8 fine codes of kp r (d + e) and ki r (d + e) at the r of the cycle (Logic bench). The held forms round kp r and ki r to 2^-5 of the cancel's unit, so each product is within 0.73 of the cancel's unit of kp r (d + e) at the lagged r, where the previous form, which rounded r (d + e) to 2^-8 of a step before the gain, was within 0.5 + kp / 512. The filter subtracts kp (reading - r (d + e)) and ki (reading - r (d + e)), so it adds the two products to its sums from rising-edge state, and its half cycle still adds one term (notes on the PI filter's half-cycle path). In gear the products stay at the normal gains, because a clipped reading holds only its sign.

### Ratio update

r is held with 22 fractional bits and read with 16. Each cycle

r = r + 2^-RATIO_SHIFT y s,

with y the subtracted reading in TDC steps and s = +1 in the upper half and -1 in the lower. The reading of edge k is paired with edge k's half and subtracted term on rising edge k + 1 and updates r on rising edge k + 2. r is frozen while the reading is clipped, while the filter does not run, and with the dither off, and it is clamped to 0 .. 1 - 2^-22.

With the ratio r_t, E[y s] = (r_t - r) E[d s] = 6.5 (r_t - r) at DITHER_STEP = 13, so the error decays with a time constant of 2^14 / 6.5 = 2,521 cycles (10.1 us). From 30 % off it is within 2 % after ln(15) x 2,521 = 6,827 cycles (27 us). The part of y that r does not explain is at least the TDC's rounding, about 1/12 of a step squared, so r's own variance is at least 2^-14 x (1/12) / 13 = 3.9 x 10^-7, 0.77 % rms of r = 0.0809. r is smaller than the 0.112 that the bench used before the DTC was measured, so the same update gives more noise relative to r. Each halving of the time constant multiplies the noise by 1.41, and RATIO_SHIFT = 15 would give 0.55 % rms but reach 2 % only after 13,650 cycles. The logic bench's figures are under Logic bench.

## Lock detector

`hcg_lock` samples in1 and in2 on the falling edge of ref. While enable is high (PHASE, CHECK and TRACK) the lock flag rises on the rising edge that follows the 32nd consecutive sample with in1 high, and falls on the rising edge that follows the 4th consecutive sample with in2 low. A loss clears the in1 run, so a relock needs 32 new samples. enable low clears the runs and the flag.

## Registers

Writes take effect on the rising edge with reg_write high. reg_read_data follows reg_address combinationally. Unlisted addresses read zero and ignore writes.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0x0 | n2 | read, write | [4:0] N2, writes clamped to 10 .. 16, and a write restarts the search | N2_RESET |
| 0x1 | control | write | [0] restarts the search, reads zero | |
| 0x2 | map_offset | read, write | [5:0] signed bands, read sign-extended | MAP_OFFSET_RESET |
| 0x3 | kp_at_16 | read, write | [15:0] Kp at N2 = 16, 2^-8 fine codes per TDC step | KP_AT_16 |
| 0x4 | ki_at_16 | read, write | [15:0] Ki at N2 = 16 | KI_AT_16 |
| 0x5 | fd_gain_at_16 | read, write | [15:0] fine codes per FD count at N2 = 16 | FD_GAIN_AT_16 |
| 0x6 | band_gain_at_16 | read, write | [15:0] 2^-8 bands per FD count at N2 = 16 | BAND_GAIN_AT_16 |
| 0x7 | dtc | read, write | [0] dither and ratio update on | 1 |
| 0x8 | status | read | [0] locked, [1] cal_fail, [3:2] retries, [7:4] state, [11:8] ILFD code, [12] DCC done | |
| 0x9 | codes | read | [7:0] fine, [12:8] band | |
| 0xA | search | read | [7:0] expected band (signed), [11:8] code of the count that sets it | |
| 0xB | count | read | that code's FD count, signed | |
| 0xC | duty | read | [4:0] DCC code | |
| 0xD | ratio | read, write | [15:0] r, the DTC's LSB in TDC steps, in 2^-16. A write sets r, and the update moves it on from there | RATIO_RESET |

The four gains in use are the register values times 16 / N2, rounded and limited to 4095.

| N2 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|
| factor, in 2^-8 | 410 | 372 | 341 | 315 | 293 | 273 | 256 |

One multiplier computes the four gains in turn, so a gain follows a write of N2 or of its register within 4 cycles, inside the search reset.

## Co-simulation wrapper

`hcg_cosim` is the top that d_cosim loads, built by Verilator through vlnggen. It has one input vector and two output vectors, each of 32 bits or less, because vlnggen reorders ports and reads every port through a shift of an int. It passes every parameter of `hcg_ctrl` through. Its register port is tied off, so every register keeps its reset value and the dither is on. cal_fail, state and the read data have no bit in the vectors.

| vector | bits | signal |
|---|---|---|
| din | 0 | ref |
| din | 1 | rst_n |
| din | 17:2 | TDC q[15:0] |
| din | 18 | in1 |
| din | 19 | in2 |
| din | 20 | comparator q |
| din | 21 | divq_i |
| din | 22 | divq_q |
| dout | 7:0 | fine[7:0] |
| dout | 12:8 | band[4:0] |
| dout | 16:13 | ILFD code[3:0] |
| dout | 20:17 | n[3:0] (N2 - 1) |
| dout | 21 | sync |
| dout | 22 | dco_en |
| dout | 27:23 | DCC code[4:0] |
| dout | 28 | comparator clock |
| dout | 29 | detector rst |
| dout | 30 | detector chop |
| dout | 31 | lock flag |
| dtc_out | 9:0 | DTC code[9:0] |
| dtc_out | 15:10 | held low, kept for the fractional mode's carry and mode bits |

d_cosim numbers the bits of each vector from the most significant one, and takes the output vectors in the order of the `outputs.h` that vlnggen writes. This build lists dtc_out before dout, and `make rtl-cosim` fails when `outputs.h` lists them in another order. Index i of the d_cosim input list is din[22 - i]. Index i of the output list is dtc_out[15 - i] for i up to 15 and dout[47 - i] from 16 to 47. An instance therefore lists its input nodes from divq_q down to ref, and its output nodes from dtc_out[15] down to dtc_out[0] and then from the lock flag down to fine[0]:

```
acosim [divq_q divq_i cmp_q in2 in1 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 rst_n ref]
+ [spare5 spare4 spare3 spare2 spare1 spare0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ lock chop detrst cmpclk dcc4 dcc3 dcc2 dcc1 dcc0 dco_en sync n3 n2 n1 n0
+ ilfd3 ilfd2 ilfd1 ilfd0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] logic
.model logic d_cosim(simulation="./hcg_cosim.so" delay=10p)
```

The DTC's code lines need edges of tens of picoseconds, not the bridge's 1 ns default, because the code is registered on the falling edge and must have settled long before the next edge of ref enters the DTC:

```
acode [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [dtc_code9 dtc_code8 dtc_code7 dtc_code6 dtc_code5 dtc_code4 dtc_code3 dtc_code2 dtc_code1 dtc_code0] codeline
.model codeline dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=20p t_fall=20p)
```

A library is built from every file in `rtl/`, with `hcg_cosim` first because vlnggen names its outputs after the first `.v` argument. Each parameter is an `int` or a `bit`, so a bench sets it with Verilator's -G option. A closed-loop bench started near lock sets TRACK_AT_RESET = 1, N2_RESET, the presets and the gains, for example `-GTRACK_AT_RESET=1 -GN2_RESET=16 -GBAND_PRESET=28 -GFINE_PRESET=222 -GILFD_PRESET=13`.

## Verification

| bench | what it covers |
|---|---|
| PI testbench (Icarus, `tb/logic/hcg_pi_tb.sv`) | decode of all ones, all zeros, eight ones, the falling edge pattern and a bubble, sign of the reading over one reference period, sign and size of the correction, one cycle of latency, dither average, hold, band steps up and down on saturation, a frequency-mode move over 2 and 3 bands, clamp at band 0 and band 31, gear shift from the 4th clipped reading in a row with both gains 8 times larger, normal gains on the first reading inside the line, no gear after a broken run, without gear_enable or while held, the cancel inputs acting from the next rising edge on both paths, a cancel equal to the gains times the reading holding the fine code, no cancel while held |
| lock testbench (Icarus, `tb/logic/hcg_lock_tb.sv`) | lock on exactly the 32nd sample, no lock at 31, loss on the 4th consecutive in2 low and not on 3 or a broken run, relock after a loss, wrapper outputs known in and after reset, dco_en, held presets, the DTC code at 279 after reset and within the dither's span of it later, its spare bits low |
| logic bench (Icarus, `tb/logic/hcg_ctrl_tb.sv`) | `hcg_ctrl` in closed loop around a behavioural model (below) |
| reset test (Icarus, `tb/logic/hcg_reset_tb.sv`) | every output of `hcg_ctrl` calibrating, `hcg_ctrl` tracking from the presets and `hcg_cosim`, sampled in a power-up reset, for 1,200 cycles after release, in a reset asserted while running and after a second release, where any x or z counts |
| co-simulation smoke deck (ngspice, `tb/logic/cosim_smoke.sp`) | dco_en in and after reset, fine code before, at and after a step of the reading, the falling edge pattern, lock flag low, the DTC code in reset and on the first five dithered edges, the code line's edge under 30 ps, the spare bits low. The dither is on, so the expected fine codes and DTC codes are those of `hcg_cosim` run in Icarus on the same stimulus |
| PI lockstep test (Verilator, `tb/logic/hcg_pi_lockstep_tb.sv`) | `hcg_pi` beside its previous form (`tests/cases/pi-timing/hcg_pi_reference.sv`) for 1,000,000 cycles (notes on the PI filter's half-cycle path). The reference has no cancel inputs, so they are held at zero and the test covers the filter without the subtraction, which the PI testbench covers |
| sequencer lockstep test (Verilator, `tb/logic/hcg_seq_lockstep_tb.sv`) | `hcg_seq` beside the sequencer with a multiplier for each product and the same retry rule (`tests/cases/logic-size/hcg_seq_reference.sv`), each with its own SAR, PI filter and lock detector, for 4,000,000 cycles of random counts, gains, map offsets, TDC samples, lock windows, restarts and resets from a fixed seed. Every output, every register both hold with the same timing and every check's verdict and position error must agree in every cycle, the move whenever adjust is high, the search register and the offset in fine codes once their inputs have been steady for 8 cycles, and each division must end 2 cycles after the reference's with the same quotient. The band gain changes only outside FREQ, SYNC, PHASE and CHECK, and each window lasts at least 16 cycles |
| DTC lockstep test (Verilator, `tb/logic/hcg_dtc_lockstep_tb.sv`) | `hcg_dtc` beside its previous form with a multiplier for each product (`tests/cases/dtc-size/hcg_dtc_reference.sv`) for 2,000,000 cycles in 1,000 segments from a fixed seed, each with its own gains (half of them up to 4095) and true ratio (0.04 to 0.12), with N2 writes, writes of r, the dither and the filter turned off and on, and resets. The reading follows the code of its edge through the true ratio, a wandering phase and a jitter, with 2 % of the readings clipped. The code must agree in every cycle and r within 32 of 2^-16. Outside 64 cycles after a change of gain, N2 or r, kp_cancel and ki_cancel must agree within 1.5 + g / 512 + 13.5 g D / 2^16 of the cancel's unit, with g the gain and D the spread of r over the last 64 cycles plus the two ratios' difference (2^-16), and the subtracted term within 1 + 6912 D / 2^17 of 2^-8 steps |

Each bench ends with a line `N passed, N failed`, and a failed case stays in the bench. A check of the logic bench that fails on the design as it stands is kept in a list of known misses in the bench. It prints as MISS, stays out of the failed count of the closing line, and is still counted by the sign-off bench. `make rtl-test` runs the first five, `make pi-lockstep`, `make seq-lockstep` and `make dtc-lockstep` the lockstep tests, and `make test` all eight. `make rtl-lint` runs Verilator's lint with -Wall on every module and a Yosys synthesis of `hcg_ctrl` through read_slang.

### Logic bench

The behavioural model advances one reference cycle at a time from the codes that the logic has just registered.

| model | behaviour |
|---|---|
| DCO | f = 37,940 / (9,253 - 180 band - fine) GHz, 4.1 to 11.1 GHz at tt, so the fine step goes as f squared |
| ILFD | free-running at half the DCO's frequency at band 2 code + 1 and fine 128 (or at another band for a map error), dividing by 2 from 1.5 to 2.5 times that frequency and by 3 from 2.9 to 3.1 times, and free elsewhere or with the DCO stopped. A corner scales it with the DCO, and in one drift case it drifts with the DCO |
| divider | N2 = n + 1, div rising 50 ps after sync is released, Johnson counter for divq_i and divq_q |
| DTC | ref_d = ref + 40 ps + code x LSB, with the code in place at the edge. The LSB is 0.507 / 6.27 of the TDC's tap (0.5175 ps), so the true ratio at tt is the logic's RATIO_RESET, 0.0809. At the slow scale the LSB is 0.550 / 0.507 times larger and at the fast scale it is the same, as measured |
| TDC | 16 taps of 6.4 ps, sampled at ref_d and launched 100 ps after it, with a uniform jitter of up to 1.5 ps either way from a fixed seed. At the slow and fast scales the tap scales by 8.02 / 6.27 and 5.33 / 6.27, the TDC's step at ss and ff over tt, so the true ratio is 0.0686 there and 0.0951 at ff |
| lock window | in1 within 20 ps and in2 within 40 ps of the set point (8.5 taps), sampled at ref_d |
| duty and comparator | duty 48.5 % at code 16 and 0.6 % a code, comparator offset 0.9 %, input swapped by det_chop |

A lock counts as correct when the flag is held for 256 cycles in TRACK with the ILFD dividing by 2, one divided edge a reference cycle and the mean DCO frequency within 2 x 10^-4 of 2 N2 x 250 MHz, and when the DCO lies at least 3 % inside the ILFD's divide-by-2 range.

| case | setting | checks |
|---|---|---|
| cold starts | N2 = 10, 12, 13, 15, 16 | correct lock within 30 us, no retry |
| corner-like model | DCO and ILFD at 0.8 of the model at N2 = 16, at 1.2 at N2 = 10, gains at their defaults | correct lock, no retry |
| slow and fast corners | DCO and ILFD at 0.745 and 1.19 of the model and the TDC's step with them, map_offset 0 with the ILFD codes at band 2 code + e, e from -2 to +2, N2 = 10, 12, 14, 16 (40 starts), gains at their defaults | correct lock within 30 us, no false lock, no retry |
| map error beyond the allowance | ff, e = +3, N2 = 12 and 14 | correct lock within 30 us with at most one retry |
| calibration that cannot succeed | DCO at 0.6 of the model, N2 = 16 | no lock, cal_fail after exactly 3 retries with no search run again, FAIL held 2,000 cycles with the DCO stopped |
| map_offset off by 2 bands | +2 at N2 = 13, -2 at N2 = 16 | correct lock with no false-lock call, and at least 2 band steps in frequency mode in the -2 case |
| divide-by-3 on the 5.0 GHz channel | ILFD codes 3 bands higher, and a divide-by-3 zone from 1.5 to 3.75 times the free-running frequency during the relock that can end the first search, at tt and at ff (where 5.0 GHz clears every bit) | DCO carried above 7.3 GHz, the false lock caught by the band check, one retry, correct lock within 30 us in all. The band gain was measured before the false lock and the retry keeps it, and no search is run again. At tt the code that locked falsely is not relocked. At ff the search ends on code 0, which reads fast and has no code below it, so the retry relocks code 0 once more |
| relock beyond the ILFD's range | N2 = 15, e = -1, where code 8 divides by 2 only up to 7.38 GHz | relock abandoned within 4 us and not repeated, correct lock within 12 us, no retry |
| early stop margin | ff, N2 = 14, e = -1 | correct lock, ILFD margin at least 5 % |
| R1 | N2 = 14, with the divider released at half a period and the DCO 0.5 % fast, and again 0.5 % slow, in the relock that can end the search | lock within 512 cycles of the release, gear shift used, no retry |
| R3 | target 1.1 codes above the bit-1 code (N2 = 10), and code 8 0.8 % below the target (N2 = 13) | code kept as expected (2 or 3, or code 0 stopped early, at N2 = 10), correct lock, and 5 % margin at N2 = 10 |
| R12 | N2 = 15 with the ILFD codes 1.3 bands higher, and N2 = 12 with the ILFD codes 6 bands lower and map_offset to match | early stop on the bit-3 trial (code 8), band at least 4 from the map, not called false |
| no early stop below 5 % | N2 = 15, where code 8 reads -21 and would leave 4.2 % | no early stop on code 8, no retry, 5 % margin |
| two band steps in tracking | DCO drifting 8.5 % down over 16,000 cycles at N2 = 16 | band up by 2, lock never lost |
| DCO and ILFD drifting together | both 8.5 % down over 16,000 cycles at N2 = 15 and 16 | band up by 2, ILFD code stepped up, lock never lost |
| loss of lock | DCO 4 % fast in a step while tracking | one loss, clipped readings in TRACK with no gear shift, a search reset pulse of exactly 4 cycles, relock, no retry |
| N2 written while tracking | 16 to 13 | search restarted on the next cycle, correct lock at 6.5 GHz |
| DCC search | after lock at N2 = 16 | started in TRACK with lock, chopped, done, duty within half a step of 50 % |
| ratio from 30 % off | after a lock at N2 = 16, r written 30 % above the true ratio, and in a second run 30 % below | mean of r over the last 1,024 of 16,000 cycles within 2 %, lock never lost |
| ratio's noise and the subtraction | the second run, 32,000 more cycles in TRACK | mean of r within 2 %, r's own noise at most 1 % rms, the raw reading's correlation with d above 0.5, the subtracted reading's below a quarter of the raw reading's, its correlation with the dither's half below 5 % of the raw reading's, kp_cancel and ki_cancel within 2 of kp r (d + e) and ki r (d + e) in 2^-8 fine codes on every cycle |
| dither register | the same lock, dither written off for 1,000 cycles and back on | register reads off and on, code held at 279 (DTC_BASE + round(g / 2)) and r frozen while off, code dithered again when on, r reads back |
| dither span at the slow and fast scales | ss at N2 = 16 and ff at N2 = 10, map error 0, 40,000 cycles in TRACK after lock with the dither on | lock held, phase error at ref_d inside dT (20 ps) on every cycle, r within 2 % of that scale's true ratio |
| register block | N2 = 10 | N2 clamped on write, gains scaled by 16 / N2, map_offset signed, Kp written and rescaled, status and codes read back, restart bit |
| every case | | no gear shift with the lock flag high or in TRACK |

Results of the logic bench (Icarus 13.0, no transistor and no corner):

| case | lock time (us) | retries | ILFD code | band | ILFD margin (%) |
|---|---|---|---|---|---|
| cold start N2 = 10 | 4.76 | 0 | 0 | 8 | 6.0 |
| cold start N2 = 12 | 12.96 | 0 | 6 | 15 | 16.5 |
| cold start N2 = 13 | 3.99 | 0 | 8 | 18 | 20.3 |
| cold start N2 = 15 | 13.21 | 0 | 10 | 22 | 18.3 |
| cold start N2 = 16 | 8.90 | 0 | 10 | 24 | 10.9 |
| model at 0.8, N2 = 16 | 9.58 | 0 | 14 | 30 | 21.4 |
| model at 1.2, N2 = 10 | 6.37 | 0 | 0 | 0 | 23.7 |
| ss, e = -2 to +2, 20 starts | 16.27 at most (e = -1, N2 = 16) | 0 | | | 7.0 at least |
| ff, e = -2 to +2, 20 starts | 15.34 at most (e = 0, N2 = 14) | 0 | | | 6.8 at least |
| ff, e = +3, N2 = 12 | 12.36 | 1 | 2 | 9 | 19.6 |
| ff, e = +3, N2 = 14 | 7.66 | 0 | 4 | 15 | 12.8 |
| divide-by-3 false lock, N2 = 10 | 15.65 (false lock on code 2 at 9.26, relock on code 3) | 1 | 3 | 9 | 22.3 |
| divide-by-3 false lock at ff, N2 = 10 | 15.18 (false lock on code 0 at 9.31, relock on code 0) | 1 | 0 | 1 | 19.4 |
| relock beyond the ILFD's range, N2 = 15 | 8.38 (abandoned after 3.23) | 0 | 10 | 22 | 10.8 |
| early stop margin at ff, N2 = 14 | 3.99 | 0 | 8 | 15 | 24.7 |
| early stop 5 bands from the map, N2 = 15 | 4.23 | 0 | 8 | 22 | 8.4 |
| R1, 0.5 % fast, N2 = 14 | 6.69 (195 cycles after the release, 71 in gear) | 0 | 8 | 21 | 11.7 |
| R1, 0.5 % slow, N2 = 14 | 6.74 (206 cycles after the release, 75 in gear) | 0 | 8 | 21 | 11.7 |

| dither case | result |
|---|---|
| r from 30 % high (0.1051) | 0.0806 after 16,000 cycles (mean of the last 1,024), first within 2 % after 6,631 cycles |
| r from 30 % low (0.0566) | 0.0803 after 16,000 cycles, first within 2 % after 7,941 cycles |
| r over the next 32,000 cycles | mean 0.08026 against 0.0809, 1.08 % rms (listed miss) |
| correlation with d | 0.895 raw, 0.137 subtracted |
| correlation with the dither's half | 0.723 raw, -0.0006 subtracted |
| kp_cancel and ki_cancel against kp r (d + e) and ki r (d + e) | within 1.33 of 2^-8 fine codes |
| dither span at ss, N2 = 16 | 14.0 ps of dither, phase error at ref_d at most 12.0 ps against dT = 20 ps, no miss in 40,000 cycles, lock held, r 0.0682 against 0.0686 |
| dither span at ff, N2 = 10 | 12.9 ps of dither, phase error at ref_d at most 9.2 ps, no miss in 40,000 cycles, lock held, r 0.0925 against 0.0951 (2.7 % low, listed miss) |

The figures are from `signoff sim signoff/henclockgen.toml logic --corner tt` at commit e13d9cc, with the dither on in every case and the DTC at the measured LSBs. Against the bench without the DTC (commit f579248) the lock times moved by up to 2.4 us (the divide-by-3 case at tt, 13.21 to 15.65 us) and the margins by none. Against the previous form of `hcg_dtc` with the same parameters, in the same bench, the lock times of the 72 locks moved by at most 0.10 us (13.28 to 13.18 us in the drift case at N2 = 15), the slowest start stayed at 16.27 us, the margins moved by at most 0.1 %, the R1 relocks by at most 5 cycles, and the fine codes at lock by one code (notes on the DTC's logic size). The TDC jitter of the bench comes from one random stream that runs through all the cases, so a case that ends sooner (here the calibration that cannot succeed) shifts the jitter of every later case.

The subtracted reading keeps a correlation of 0.14 with d. That part is the TDC's own rounding, which follows d because the loop holds the phase error within a fraction of a step, and it is not a part that r can remove: along the dither's half, which r learns from, the correlation is nil.

In the drift cases with the ILFD drifting too, the band rose from 22 to 25 (N2 = 15) and from 24 to 26 (N2 = 16), and the ILFD code stepped from 10 to 11, with no loss of lock. 619 of the 621 checks passed and 2 are listed misses: r within 2 % at the fast scale (0.0925 against 0.0951), and r's own noise at most 1 % rms (1.08 %). The first comes from the measured DTC, whose half of 13 codes spans 1.24 TDC steps at ff, so r settles low there (at ss it settles 0.6 to 3.4 % low over five seeds, and this seed passes). The second comes from the products that trail r (notes on the DTC's logic size). The reset test saw 0 unknown output bits over 2,477 samples. In the loss-of-lock case the reading was clipped in TRACK and the gear did not act. The bench and the reset test took 60 s of CPU on one core (103 s of wall time beside the flow's four threads).

### Sign-off bench

`build/tb/logic_bench` (from `tb/logic/logic_bench.cpp`) builds both Icarus benches in `$SIGNOFF_DIR` (or `build/logic`), runs them, and prints `checks`, `failures` (failed checks of the logic bench, listed misses included), `listed_misses`, `reset_unknowns` (output bits seen as x or z in the reset test) and `cold_start_us_max` (the slowest cold start without a retry, the corner cases included). It exits non-zero when a bench does not build or does not finish, or when a closing line of a log is missing or does not read as a number. Its log reader has a unit test of its own on logs in `tests/cases/logic-bench` (`make logic-bench-log-test`, part of `make test`). It is the command bench `logic` in the sign-off configuration, run once with no corner. Its planted faults are `tests/faults/sar-sign.patch`, which makes the SAR keep a bit on the wrong sign of the FD count, and `tests/faults/dither-sign.patch`, which adds the DTC's dither term to the reading instead of subtracting it. The patch negates the subtracted term and both cancel products. With it, `signoff sim signoff/henclockgen.toml logic --corner tt` on a patched copy of commit e13d9cc gave failures = 27 of 621 checks (the 2 listed misses among them): r ran to its clamp at 1.0, the subtracted reading's correlation with d rose to 0.97, the phase error at ref_d reached 57.7 ps at ss, and the lock was lost at ss and ff, in two drift cases and in both ratio cases (58 s of CPU).

Up to commit ff7277a the runner was the shell script `tb/logic/logic_bench.sh`, which the older run records name. On that commit the script and the program gave the same figures through `signoff sim signoff/henclockgen.toml logic`: checks = 582, failures = 0, listed_misses = 0, reset_unknowns = 0, cold_start_us_max = 16.54.
