henclockgen datasheet
=====================

henclockgen is the clock generator of the SoC's clock spine. It is an all-digital integer-N PLL on the ASAP7 FinFET PDK at 0.7 V (0.665 to 0.735 V), from -40 to 125 C, that multiplies a 250 MHz reference to 5.0 to 8.0 GHz in seven channels 500 MHz apart. A single-ended three-stage ring DCO with a 5-bit coarse bank and an 8-bit fine bank of equal MOS varactor units feeds a ring-type injection-locked divide-by-2 (ILFD) and a TSPC divide-by-10 to 16. A 16-tap TDC compares the divided clock with the reference, and a PI filter in the logic, clocked by the reference, closes the loop at 5 MHz with a sigma-delta dither of the fine code. At start-up a 4-bit SAR search, driven by a digital quadricorrelator frequency detector (FD), centres the ILFD's free-running frequency on the channel, and the loop relocks after each bit. Once the loop is locked, a switched-edge duty-cycle corrector (DCC), a duty detector on the spine and a StrongARM comparator trim the duty cycle of the spine. The analog blocks are hand-written SPICE and the logic is synthesisable SystemVerilog. The design is pre-layout on predictive models, so every analog figure in this manual comes from the schematic with estimated wire loads, from the loop model built on schematic block simulations, or from the transistor loop, as each table states.

Block diagram
-------------

::

  ref_in -> refbuf -+-> ref (logic clock) -------------------------------+
                    |                                                    |
                    +-> dtc -> ref_d ------------------+                 |
                         ^                             v                 v
          +-> dco --+-> dcc -> outbuf -+-> spine  tdc, ld_window -> +------------+
          |   ^     |                  +-> duty_det -> strongarm -> |            | <- rst_n
          |   |     v                                               |  hcg_ctrl  | <- reg_write, reg_address, reg_write_data
          |   |   ilfd (/2) -> tspc_div (/N2) -> div -------------->|  (logic,   | -> reg_read_data
          |   |     ^            |  divq_i/q ---------------------->|  ref clock)| -> locked, cal_fail, state
          |   +-----+------------+--- band, fine, ilfd code, N2, sync, dcc code, dtc code

One MOS varactor unit (nmos_lvt at 60 nm) loads the DCO's banks, the ILFD's bank, the TDC's taps, the lock window's delay cells and the DTC's stages, so their spreads over corners track each other.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - block
     - function
   * - refbuf
     - Two buffers that give the DTC and the logic a reference with sharp edges.
   * - dtc
     - Delay line of an input inverter, eight inverter stages loaded by the varactor unit and an output inverter, delaying ref to ref_d by a base delay plus the 10-bit code times an LSB (0.490, 0.533 and 0.490 ps at tt, ss and ff in the dtc bench of the clean-clone sign-off run of commit 1e32316). Bits 3 to 9 are split evenly over the eight stages, and bits 7 to 9 carry a little more than their binary weight, so that every carry steps up. It buffers its own code lines, and a code bit of 1 lengthens the delay.
   * - dco
     - Three-stage ring with one NAND2 stage for the enable, 32 coarse bands and a fine bank of 255 equal units, code line drivers and an output buffer. A code bit of 1 raises the frequency.
   * - ilfd
     - Ring divide-by-2 built from the DCO's inverter and varactor unit, with a 4-bit binary load bank. The DCO's output is injected into stage one through a footer and a header whose bias comes from a replica of the ring stage. A code bit of 1 raises the free-running frequency.
   * - tspc_div
     - TSPC divide by N2 = n + 1, from 10 to 16. sync holds the counter and releases it on a reference edge. A Johnson counter gives divq_i leading divq_q by a quarter of their period (div/4) for the FD.
   * - tdc
     - 16-tap pseudo-differential inverter line started by div and sampled by ref_d, set point at tap 8. Each sampler's latch sits behind two inverters that switch high, so its threshold does not depend on its previous decision. tap8 feeds the lock window.
   * - ld_window
     - Delay cells of dT and 2dT with samplers. in1 is high when ref_d lies within dT of the set point and in2 within 2dT.
   * - dcc
     - Switched-edge corrector on varactor-loaded nodes with a 5-bit code. A higher code gives a higher duty cycle.
   * - outbuf
     - Three tapered stages (8/9, 24/28 and 80/120 nmos/pmos fins) that drive the spine.
   * - duty_det
     - Three-pole filter that compares the spine with half the supply, with its inputs swapped by det_chop.
   * - strongarm
     - Clocked comparator with an SR latch behind equal inverters.
   * - hcg_ctrl
     - Logic on ref: sequencer, FD, SAR, PI filter with band stepping and fine-code dither, the DTC's code with its dither and the subtraction of the dither from the TDC's reading, lock detector, DCC search and register block.

Pins
----

The IP is delivered in two parts, the analog top ``henclockgen`` (``spice/henclockgen.sp``) and the logic ``hcg_ctrl`` (``rtl/hcg_ctrl.sv``). The SoC connects the pins below. The loop bench drives ``ref_in`` through 100 Ohm with 30 ps edges, the loop and dcc benches load ``spine`` with the input of a kit BUFx16f and 50 fF of wire (times the wire scale), and no bench loads ``dco_out`` or ``div`` beyond their wire.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 8 54

   * - pin
     - part
     - direction
     - width
     - description
   * - ref_in
     - henclockgen
     - in
     - 1
     - Reference clock, 250 MHz.
   * - spine
     - henclockgen
     - out
     - 1
     - Output clock, 2 N2 times the reference, duty cycle corrected.
   * - dco_out
     - henclockgen
     - out
     - 1
     - DCO output ahead of the DCC, for observation.
   * - div
     - henclockgen
     - out
     - 1
     - Divided clock, 250 MHz in lock, for observation.
   * - VDD, VSS
     - henclockgen
     - supply
     -
     - 0.70 V nominal, 0.665 to 0.735 V.
   * - rst_n
     - hcg_ctrl
     - in
     - 1
     - Reset, asserted low asynchronously and released on ref through two flops.
   * - reg_write
     - hcg_ctrl
     - in
     - 1
     - Register write strobe, sampled on the rising edge of ref.
   * - reg_address
     - hcg_ctrl
     - in
     - 4
     - Register address.
   * - reg_write_data
     - hcg_ctrl
     - in
     - 16
     - Register write data.
   * - reg_read_data
     - hcg_ctrl
     - out
     - 16
     - Register read data, combinational from reg_address.
   * - locked
     - hcg_ctrl
     - out
     - 1
     - Lock flag. The spine is on its channel only while it is high.
   * - cal_fail
     - hcg_ctrl
     - out
     - 1
     - Calibration failed after three retries.
   * - state
     - hcg_ctrl
     - out
     - 4
     - Sequencer state (see the register map).

The two parts are connected as follows. The analog top carries 1 fF of wire (times the wire scale) on each net between its blocks, its outputs to the logic included.

.. list-table::
   :header-rows: 1
   :widths: 26 16 30 10

   * - henclockgen port
     - direction at henclockgen
     - hcg_ctrl port
     - width
   * - ref
     - out
     - ref_clk
     - 1
   * - fine0 to fine7
     - in
     - fine[7:0]
     - 8
   * - band0 to band4
     - in
     - band[4:0]
     - 5
   * - icode0 to icode3
     - in
     - ilfd_code[3:0]
     - 4
   * - n0 to n3
     - in
     - n[3:0] (N2 - 1)
     - 4
   * - sync
     - in
     - sync
     - 1
   * - dco_en
     - in
     - dco_en
     - 1
   * - dcc0 to dcc4
     - in
     - dcc_code[4:0]
     - 5
   * - cmp_clk, det_rst, det_chop
     - in
     - cmp_clk, det_rst, det_chop
     - 3
   * - q0 to q15
     - out
     - q[15:0]
     - 16
   * - in1, in2
     - out
     - in1, in2
     - 2
   * - cmp_q
     - out
     - cmp_q
     - 1
   * - divq_i, divq_q
     - out
     - divq_i, divq_q
     - 2

The outputs that ref launches in the analog top (q, in1, in2, cmp_q) are captured on the falling edge of ref, and divq_i and divq_q pass through two-flop synchronisers. The PI filter decodes q as it arrives and captures the reading on the falling edge, runs the integrator and the proportional path in the half cycle after it, and registers its code on the next rising edge, so the loop has one cycle of latency. cmp_clk is ref gated in the logic by a flop that changes only while ref is low, and the DCC search runs on falling-edge flops. The timing budgets of every port are given under Logic implementation.

The logic has parameters whose defaults are the product's settings. TRACK_AT_RESET must stay 0 in the product, because it skips calibration and serves the closed-loop benches.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - parameter
     - default
     - meaning
   * - BAND_STEP
     - 180
     - Fine codes in one coarse band (the DCO's W).
   * - N2_RESET
     - 16
     - Reset value of n2 (register 0x0).
   * - BAND_PRESET, FINE_PRESET
     - 16, 128
     - Band and fine code at reset. Every cold relock starts at FINE_PRESET.
   * - ILFD_PRESET, DCC_PRESET
     - 8, 16
     - ILFD code and DCC code at reset.
   * - MAP_OFFSET_RESET
     - -1
     - Reset value of map_offset (register 0x2).
   * - KP_AT_16, KI_AT_16
     - 170, 4
     - Reset values of kp_at_16 and ki_at_16 (registers 0x3 and 0x4).
   * - FD_GAIN_AT_16, BAND_GAIN_AT_16
     - 37, 53
     - Reset values of fd_gain_at_16 and band_gain_at_16 (registers 0x5 and 0x6).
   * - EARLY_STOP_COUNT
     - 19
     - Largest FD count magnitude for which the search may stop early.
   * - B_CHECK
     - 3
     - Whole bands allowed between a lock and the expected band.
   * - GEAR_CYCLES, GEAR_SHIFT
     - 4, 3
     - Clipped TDC readings in a row after which the gear shift acts, and its factor of 2^GEAR_SHIFT on both gains.
   * - TRACK_AT_RESET
     - 0
     - Track from the presets after every reset with no calibration (benches only).

Register map
------------

The registers are 16 bits wide and belong to the ref clock domain. A write takes effect on the rising edge of ref with reg_write high, so reg_write, reg_address and reg_write_data must be synchronous to ref. reg_read_data follows reg_address combinationally. Addresses 0xE and 0xF read zero and ignore writes. Bits outside the listed fields ignore writes and read zero, except that map_offset and count read sign-extended. Because the logic leaves reset on the second rising edge of ref after rst_n rises, the first write must come on the third rising edge or later.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 18 12 32

   * - address
     - register
     - access
     - bits
     - field
     - reset
     - meaning
   * - 0x0
     - n2
     - RW
     - [4:0]
     - N2
     - 16
     - Divider ratio, output at 2 N2 x 250 MHz. A write is clamped to 10 to 16 and restarts the search.
   * - 0x1
     - control
     - W
     - [0]
     - restart
     -
     - A write of 1 restarts the search. Reads zero.
   * - 0x2
     - map_offset
     - RW
     - [5:0]
     - map_offset
     - -1 (0x3F)
     - Signed offset in bands of the relock band 2 code + map_offset. Reads sign-extended (0xFFFF at reset).
   * - 0x3
     - kp_at_16
     - RW
     - [15:0]
     - kp_at_16
     - 170 (0x00AA)
     - Kp at N2 = 16, in 2^-8 fine codes per TDC step.
   * - 0x4
     - ki_at_16
     - RW
     - [15:0]
     - ki_at_16
     - 4 (0x0004)
     - Ki at N2 = 16, same unit.
   * - 0x5
     - fd_gain_at_16
     - RW
     - [15:0]
     - fd_gain_at_16
     - 37 (0x0025)
     - Fine codes per FD count of a 128-cycle window at N2 = 16, used in frequency mode.
   * - 0x6
     - band_gain_at_16
     - RW
     - [15:0]
     - band_gain_at_16
     - 53 (0x0035)
     - 2^-8 bands per FD count of a 128-cycle window at N2 = 16, used by the band check until a relock measures its own gain.
   * - 0x7
     - dtc
     - RW
     - [0]
     - dither_on
     - 1 (0x0001)
     - Dither of the DTC's code and the ratio's update on.
   * - 0x8
     - status
     - R
     - [0]
     - locked
     - 0
     - Lock flag.
   * - 0x8
     - status
     - R
     - [1]
     - cal_fail
     - 0
     - Calibration failed.
   * - 0x8
     - status
     - R
     - [3:2]
     - retries
     - 0
     - Failed searches since the last restart or loss of lock.
   * - 0x8
     - status
     - R
     - [7:4]
     - state
     - 0
     - Sequencer state (table below).
   * - 0x8
     - status
     - R
     - [11:8]
     - ILFD code
     - 8
     - ILFD code in use.
   * - 0x8
     - status
     - R
     - [12]
     - DCC done
     - 0
     - The last DCC search has ended.
   * - 0x9
     - codes
     - R
     - [7:0]
     - fine
     - 128
     - DCO fine code.
   * - 0x9
     - codes
     - R
     - [12:8]
     - band
     - 16
     - DCO coarse band.
   * - 0xA
     - search
     - R
     - [7:0]
     - expected band
     -
     - Expected band of a lock, signed, rounded to a whole band.
   * - 0xA
     - search
     - R
     - [11:8]
     - code
     - 0
     - ILFD code whose FD count sets the expected band.
   * - 0xB
     - count
     - R
     - [15:0]
     - count
     - 0
     - That code's FD count over 128 cycles, signed, positive when the divided ILFD is faster than ref.
   * - 0xC
     - duty
     - R
     - [4:0]
     - DCC code
     - 16
     - DCC code in use.
   * - 0xD
     - ratio
     - RW
     - [15:0]
     - r
     - 5299 (0x14B3)
     - r, the DTC's LSB in TDC steps, in 2^-16. A write sets r, and the update moves it on from there.

The four gains in use are the register values times 16 / N2, rounded and limited to 4095. One multiplier computes them in turn, so a gain follows a write of N2 or of its register within 4 cycles. Writes to the gain registers and to map_offset do not restart the search.

.. list-table::
   :header-rows: 1

   * - N2
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - factor, in 2^-8
     - 410
     - 372
     - 341
     - 315
     - 293
     - 273
     - 256

The state field reads as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 70

   * - state
     - name
     - DCO
     - what happens
   * - 0
     - RESET
     - stopped
     - Search reset of 4 cycles. Band, fine and ILFD code at their presets, SAR cleared.
   * - 1
     - MEASURE
     - stopped
     - ILFD free-running at the trial code, 8 cycles to settle, one 128-cycle FD window, then the SAR's decision.
   * - 2
     - START
     - running
     - Band = 2 code + map_offset, clamped to 0 to 31, and fine = FINE_PRESET (a warm relock keeps the last lock's band and fine code), then 8 cycles to settle.
   * - 3
     - FREQ
     - running
     - Frequency mode.
   * - 4
     - SYNC
     - running
     - sync high for 2 cycles, released on a rising edge of ref.
   * - 5
     - PHASE
     - running
     - PI filter on the TDC with the gear shift, lock detector counting, at most 1,024 cycles.
   * - 6
     - CHECK
     - running
     - One cycle for the band check and the early stop.
   * - 7
     - TRACK
     - running
     - PI filter with band steps, ILFD code tracking, DCC search after the first lock.
   * - 8
     - FAIL
     - stopped
     - cal_fail high, held until a restart or rst_n.
   * - 9
     - PRESET
     - running
     - Start-up hold of 2 cycles, with TRACK_AT_RESET only.

Frequency plan
--------------

The output runs at f = N x 250 MHz with N = 2 N2, so the ILFD divides by 2 and the TSPC divider by N2. The divided clock runs at 250 MHz in lock and divq_i and divq_q at a quarter of that.

.. list-table::
   :header-rows: 1

   * - N2
     - n[3:0]
     - N
     - spine (GHz)
     - ILFD output (GHz)
   * - 10
     - 9
     - 20
     - 5.0
     - 2.5
   * - 11
     - 10
     - 22
     - 5.5
     - 2.75
   * - 12
     - 11
     - 24
     - 6.0
     - 3.0
   * - 13
     - 12
     - 26
     - 6.5
     - 3.25
   * - 14
     - 13
     - 28
     - 7.0
     - 3.5
   * - 15
     - 14
     - 30
     - 7.5
     - 3.75
   * - 16
     - 15
     - 32
     - 8.0
     - 4.0

The DCO has 32 coarse bands of W fine codes each, with W fixed at 180 by construction, and the fine code runs from 0 to 255. 255 fine codes over a step of 180 give an overlap of 41.7 % of a coarse step where the period is exactly linear in the code. The specification's coverage leaves 3 % beyond each end of 5.0 to 8.0 GHz, so the lowest frequency must be at most 4.85 GHz and the highest at least 8.24 GHz. The tight end is the top of the range at ss. The measured range and overlap are the rows dco_low, dco_high and dco_overlap under Electrical characteristics, and the DCO's tuning curves are plotted under Plots. The dco bench (schematic, in the clean-clone sign-off run of commit 5908313) found 8.0 GHz at band 24, fine 159 at tt, band 30, fine 97 at ss and band 20, fine 174 at ff.

The ILFD has 16 codes. One code step is sized to move twice its free-running frequency by two DCO bands, and because the ILFD is built from the DCO's stage and unit, its codes move with the bands over corners. A relock on code c therefore starts at band 2 c + map_offset. The ilfd bench places each code's lock-range centre against that band (the map error). Its mean is -0.84 bands at tt, -0.80 at ss and -0.20 at ff (ilfd bench in the clean-clone sign-off run of commit d08a461, schematic), so MAP_OFFSET_RESET is -1.

The ILFD can lock as a divide-by-3 near three times its free-running frequency. The ilfd bench scans the code that the SAR keeps on the 5.0 GHz channel from 1.0 to 3.5 times its free-running frequency in steps of 0.25. In the clean-clone sign-off run of commit 5908313 that code divided by 3 at the steps from 7.65 to 8.29 GHz at tt, from 7.39 to 8.01 GHz at ss and at 7.48 GHz at ff (schematic). A DCO that overshoots to 7.5 GHz on the 5.0 GHz channel can therefore hold a false lock, which the sequencer's band check catches (see Operation).

Operation
---------

The logic runs on ref alone. Cycle counts below are reference cycles of 4 ns.

Reset and start-up
~~~~~~~~~~~~~~~~~~

rst_n is asserted asynchronously and released through a two-flop synchroniser, so the logic leaves reset on the second rising edge of ref after rst_n rises. The registers then hold their reset values (N2 = 16), and the sequencer enters RESET with the DCO stopped and the codes at their presets. After the 4 cycles of RESET the SAR search begins. The spine is stopped in RESET, MEASURE and FAIL and runs off its channel during a relock, so the SoC must treat the spine as a valid clock only while locked is high.

Calibration of the ILFD
~~~~~~~~~~~~~~~~~~~~~~~

The search runs from bit 3 down to bit 0. For each bit the trial code has that bit set, the DCO is stopped, and the ILFD runs free at the trial code under its operating bias. After 8 cycles to settle, the FD counts the rotation of divq_i and divq_q against ref over a 128-cycle window. The count is 128 (f_div / f_ref - 1), so one count resolves 0.78 % of frequency. A trial whose count is zero or less keeps its bit. When bit 3 clears, code 0 is measured next, and a code 0 that is still fast is final. After bit 0 the other code of the pair that brackets the target is compared too (measured, unless it has a count already), and the code with the smaller count magnitude wins.

After each decision the loop relocks at the resulting code:

1. START. The DCO starts at band 2 code + map_offset, clamped to 0 to 31, and fine code 128, and settles for 8 cycles.
2. FREQ. Frequency mode moves the integrator from the FD count, first over 128-cycle windows and, once a short window reads at most 2, over 512-cycle windows. The PI filter steps the band one band a cycle while the integrator lies outside 0 to 255. A 512-cycle window that reads at most 1 ends frequency mode. The moves are halved after the first change of sign of the count.
3. SYNC. sync holds the divider for 2 cycles and releases it on a rising edge of ref, which re-phases div.
4. PHASE. The PI filter runs on the TDC reading, which is clipped to +8 or -8 outside the line with the right sign over the whole reference period. From the 4th clipped reading in a row before lock, both gains are multiplied by 8 (the gear shift), and they return to normal on the first reading inside the line. The lock flag rises after 32 consecutive samples with in1 high.
5. CHECK. A lock on a code with its own measure is checked once against the expected band, which is 2 code + map_offset plus the target's offset from that code's count, in bands. A lock more than B_CHECK (3) whole bands from it is false. The search stops early when the lock is on the code just measured and kept and its count is at most EARLY_STOP_COUNT (19) in magnitude. Otherwise the next bit is measured, and after the final pick the loop tracks.

A relock on the code that locked last in the same search (a warm relock) starts from that lock's band and fine code, which the filter holds through the measure, and begins with a 512-cycle window.

A relock is abandoned when the count keeps its sign without shrinking, when a 512-cycle window reads more than 16 after a short window of at most 2 (the DCO has left the ILFD's range), after 12 windows in frequency mode, or when PHASE reaches 1,024 cycles with no lock. An abandoned relock of an intermediate bit passes on to the next bit, and a relock on a code abandoned earlier in the same search is not run again. A false lock, and a final relock that is abandoned or not run, count as a retry.

A retry does not run the search again. It keeps the SAR's result, the measured band gain and the codes that failed, and starts one more cold relock. A false lock at an intermediate bit counts a retry, and the search goes on with the next bit and skips that code. After the final pick the SAR also holds the other code of the final pair with its own FD count, and a failed final relock is followed by a relock on that code, or on the final code again when no other code is left (the search ended on code 0 because code 0 is already fast, or both codes of the pair failed). The relock after a retry is itself a final relock. A write of N2 or of the restart bit, and a loss of lock in TRACK, go through RESET, which clears the retry count, the measured gain and the failed codes (Loop logic, Retry).

The DCO's gain per fine code moves with the corner, so the band gain that the check uses is measured in each cold relock from its first frequency-mode move and the change of count it causes. The table's gain (band_gain_at_16) is used until a relock has measured one.

In the loop model (the lock_time row) the slowest cold start to a lock held for 100 cycles was 17.7 us at tt, 19.9 us at ss and 16.0 us at ff, over N2 = 10 to 16, 32 start phases and map_offset from 2 bands below to 2 bands above MAP_OFFSET_RESET (1,120 starts a corner, model bench in the clean-clone sign-off run of commit 5908313, before the DTC and with KP_AT_16 179). At ff 34 of those starts made a retry. The same starts at 8 start phases, each run again with the ILFD forced to divide by 3 from the relock that ends the search until the logic counts a retry, locked within 23.5 us at tt, 25.1 us at ss and 22.1 us at ff, and within 29.3 us at the four crossings (ff at 0.735 V and -40 C with the passives at 1.2 the slowest, Crossings). In the logic bench's behavioural loop (Icarus), before the DTC and with KP_AT_16 179, the cold starts at N2 = 10, 12, 13, 15 and 16 locked in 4.16 to 13.52 us with no retry, and the divide-by-3 false locks at N2 = 10 locked after one retry in 13.21 us (tt) and 15.00 us (ff scaling).

Tracking
~~~~~~~~

In TRACK the PI filter runs on every TDC sample with the normal gains (KP_AT_16 170 and KI_AT_16 4, scaled by 16 / N2). The fine code carries a first-order sigma-delta dither of the integrator's 8 fractional bits. When the integrator leaves 0 to 255, the band steps by one and the integrator moves by W (180) fine codes on the same edge, so the loop follows a drift of several bands without losing lock. The ILFD code follows the DCO's position. It steps by one when the position has moved 1.125 bands from where the code was set, and its reference moves by two bands, which leaves a quarter of a band of hysteresis. The model bench drifts the ring by 3 bands over 500 us after a lock at N2 = 16, down and then up, and the lock held at tt, ss and ff (drift_lost_lock 0, notes on the loop model). In the logic bench the DCO and the ILFD drifting together by 8.5 % over 16,000 cycles raised the band by 2 or 3 and stepped the ILFD code up, with no loss of lock.

Duty-cycle correction
~~~~~~~~~~~~~~~~~~~~~

The DCC search starts on the first cycle of TRACK with the lock flag high, and again after every later lock. The code is then held while the loop tracks, so the duty rows hold at the supply and temperature of the last search. A held code leaves 47.5 to 52.5 % when the temperature or the supply moves across its range afterwards. A write of 1 to the restart bit runs the search again, after a cold start with the spine stopped. Each search is a binary search for the code at which the detector's decision flips, made once with the detector's inputs straight (det_chop low) and once with them swapped (det_chop high). The final code is the rounded midpoint of the two flip codes, (R0 + R1 + 2) >> 1 clipped at 31, so the offset of the detector and the comparator cancels. Every register of the search changes on the falling edge of ref, the comparator evaluates while ref is high, and the detector has 2 ns to settle before each decision. The search takes ten decisions and ends 40 ns after the falling edge that sees its start, when DCC done (status bit 12) is asserted. Both flips must lie inside the DCC's range for the offset to cancel. Until the first search ends the code is DCC_PRESET (16).

Loss of lock and relock
~~~~~~~~~~~~~~~~~~~~~~~

The lock flag falls on the rising edge after the 4th consecutive sample with in2 low, and a relock needs 32 new samples with in1 high. A fall of the lock flag in TRACK sends the sequencer to RESET for exactly 4 cycles, with the DCO stopped and the retry count cleared, and a new search starts from the presets.

Channel change and restart
~~~~~~~~~~~~~~~~~~~~~~~~~~

A write of N2 (register 0x0), or a write of 1 to the restart bit (register 0x1), sends the sequencer to RESET from any state and clears the retry count and cal_fail. The spine stops and the whole search runs again for the new channel, so a channel change takes a cold start. The gains follow the new N2 within 4 cycles, inside the 4 cycles of RESET.

Calibration failure
~~~~~~~~~~~~~~~~~~~

The event that would count a fourth retry sets cal_fail, and the sequencer holds in FAIL with the DCO stopped until a restart or rst_n. In the logic bench a calibration that cannot succeed (the DCO at 0.6 of its model at N2 = 16) set cal_fail after exactly 3 retries with no search repeated, and held FAIL for 2,000 cycles with the DCO stopped.

Electrical characteristics
--------------------------

Conditions
~~~~~~~~~~

The specification's corners are the three below. Ideal resistors and capacitors are scaled by rscale and cscale, every local net carries 0.15 fF of wire and every net between blocks 1 fF, both times wire. The duty rows use fixed-seed mismatch, a threshold offset of 30 mV over the square root of the fin count on every device of the dcc, outbuf, duty_det and strongarm cells.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply (V)
     - temperature (C)
     - rscale, cscale
     - wire
   * - tt
     - TT
     - 0.70
     - 25
     - 1.0
     - 1.0
   * - ss
     - SS
     - 0.665
     - 125
     - 1.2
     - 1.0
   * - ff
     - FF
     - 0.735
     - -40
     - 0.8
     - 1.0

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter and phase noise figures are estimates from the impulse sensitivity function of the DCO (charge kicks in one transient) and ``.noise`` at bias points of its cycle. No analog block is drawn on ASAP7, so every block figure is from the schematic, and doubled wire loads stand in for layout.

Results
~~~~~~~

The tables and figures of this subsection are from the clean-clone sign-off run of commit 5908313, before the DTC and with KP_AT_16 179. In the clean-clone run of commit 1e32316 the jitter is at most 0.947 ps, the bandwidth 4.53 to 6.38 MHz with at most 1.62 dB of peaking, the largest tone at most -56.9 dBc, and the locked transistor deck draws 4.38 mW at tt with the DTC.

The table below is written by ``make datasheet-results`` from the sign-off run that it names, every row at each corner where the specification judges it. The dco, ilfd and dcc rows come from the schematic benches; jitter, bandwidth, peaking and lock_time from the loop model, which takes its parameters from block simulations made in the same run at the same corner; lock_settle from the settling run (behavioural DCO and dividers, transistor refbuf, tdc and ld_window); lock_tran, ref_spur, power and model_agreement from the ten cycles of the whole transistor deck (power covers the analog blocks only); the logic rows from the logic bench in Icarus. The ``_tt`` rows hold the same figures at the typical corner alone. The flow rows have no value there because the sign-off run does not include the flow yet; their figures from the hand run are under Logic implementation. Stretch rows are printed and gate nothing. The jitter and phase noise figures are estimates from the impulse sensitivity function and .noise.

.. include:: datasheet-results.rst

The whole transistor deck runs at a 2 ps maximum step at every corner. At ff the ten-cycle run corrects the 30 ps step to +4.8 ps, and the model follows it within 3.5 ps, under one TDC step of 5.33 ps (model_agreement 11.7 %). A deck with XSPICE devices runs at a trtol of 1, which reads the ring 3.6 MHz faster at 8 GHz at ff than the fine table, so the loop bench scales the model's fine table to the transistor run's own DCO while the preset is held (notes on the loop's model agreement and on the loop decks at ff). The model's rows of that run use the logic's reset gains of that time, found with the model at tt for 5 MHz and a damping of 1.1 and held at every corner. KP_AT_16 is now 170, because the dithered TDC is linear and raised the loop gain (Loop logic, Parameters).

Other figures of the same benches, from the same sign-off run (schematic, the loop figures from the loop bench):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - bench
   * - band step W (fine codes)
     - 180.04
     - 179.95
     - 180.05
     - dco
   * - fine DNL (LSB)
     - 0.10
     - 0.08
     - 0.08
     - dco
   * - K_fine at 8.0 GHz (MHz a code)
     - 1.696
     - 1.863
     - 1.686
     - dco
   * - L(1 MHz) at 8.0 GHz (dBc/Hz, estimate)
     - -89.8
     - -88.1
     - -91.3
     - dco
   * - DCO power at 8.0 GHz (mW)
     - 3.46
     - 2.24
     - 5.44
     - dco
   * - ILFD margin at the SAR's code (%)
     - 29.0
     - 28.7
     - 29.4
     - ilfd
   * - ILFD map error (bands)
     - 0.90
     - 0.99
     - 0.74
     - ilfd
   * - TDC step, set point (ps)
     - 6.27, 29.6
     - 8.02, 35.4
     - 5.33, 27.1
     - loop
   * - loop gain against tt
     - 1
     - 0.855
     - 1.17
     - loop

Jitter and phase noise
~~~~~~~~~~~~~~~~~~~~~~

Before the DTC, the TDC was not dithered, and this subsection gives that design's figures. The jitter row comes from a time-domain run of the loop model at N2 = 16 over 2^18 reference cycles with every random source on, integrated from 10 kHz to 125 MHz. The random sources are the DCO's thermal and flicker noise, the reference's noise, and the timing noise of the divided edges and their TDC samples. On the linear model they came to 0.38 to 0.72 ps, far below the TDC's step of 5.3 to 8.0 ps. The phase therefore wandered inside one step until it crossed a threshold and the loop turned it back. This limit cycle was deterministic, so the run with no random source held it alone, and it set most of the jitter at every corner. Its largest spur was the cycle's fundamental, 14.5 to 153 kHz from the carrier at -25.3 to -28.4 dBc, which alone carried 1.1 to 1.5 ps rms. The DTC's dither removes the limit cycle, and in the clean-clone run of commit 1e32316 no tone of the run with no random source stands 20 dB above its floor.

The random sources did not add to the limit cycle in power as the linear model assumes, so the budget by source was judged on time-domain runs with one random source on at a time. DCO flicker added 13 to 18 times its linear power, most likely because the loop did not correct a slow error while it stayed inside one step, and DCO thermal noise added 1.9 to 2.8 times. The reference's noise and the noise of the edges each lowered the jitter of the run with no random source at every corner, most likely by dithering the TDC. Every run uses seed 1, so a source alone draws the same sequence as in the run with every source. A difference in power is given as the root of its magnitude with its sign, so a negative entry is a source that lowers the jitter.

Both tables below are from the model bench of the clean-clone sign-off run of commit 5908313 at each corner, with the dividers', refbuf's and TDC's noise measured at the corner as described below.

.. list-table::
   :header-rows: 1

   * - time-domain run, ps rms
     - figure
     - tt
     - ss
     - ff
   * - no random source (limit cycle)
     - jitter_none_ps
     - 1.51
     - 1.90
     - 1.22
   * - DCO thermal alone
     - jitter_dco_thermal_ps
     - 1.62
     - 2.08
     - 1.32
   * - DCO flicker alone
     - jitter_dco_flicker_ps
     - 1.90
     - 2.30
     - 1.56
   * - reference alone
     - jitter_reference_ps
     - 1.43
     - 1.79
     - 1.14
   * - dividers and TDC alone
     - jitter_edges_ps
     - 1.33
     - 1.48
     - 1.12
   * - every source
     - jitter_ps
     - 1.66
     - 2.06
     - 1.39
   * - every source less none, in power
     - jitter_random_ps
     - 0.68
     - 0.79
     - 0.66
   * - DCO thermal alone less none
     - jitter_dco_thermal_added_ps
     - 0.57
     - 0.84
     - 0.48
   * - DCO flicker alone less none
     - jitter_dco_flicker_added_ps
     - 1.15
     - 1.29
     - 0.97
   * - reference alone less none
     - jitter_reference_added_ps
     - -0.49
     - -0.65
     - -0.43
   * - dividers and TDC alone less none
     - jitter_edges_added_ps
     - -0.72
     - -1.20
     - -0.50
   * - largest spur of the run with no random source, dBc
     - limit_cycle_spur_dbc
     - -25.6
     - -25.3
     - -28.3
   * - its offset from the carrier, MHz
     - limit_cycle_spur_offset_mhz
     - 0.153
     - 0.0145
     - 0.122

The spur is read from the same record as the run's jitter, the output's timing error at each reference edge, so a tone above 125 MHz would fold into the band. One 2^18-point FFT with a four-term Blackman-Harris window is taken. A tone is a bin that is the largest of its main lobe (5 bins each side) and stands 20 dB above the floor, the geometric mean of the median densities of the 64 bins on either side of the lobe. Its power is the density above the floor summed over the lobe, and its level is the single sideband of that timing error at 8.0 GHz. The model's unit test reads known tones in white noise and on a floor falling as 1/f^2 to within 0.3 dB, and in white noise to a tenth of a bin.

The linear model on the loop fitted to the model's step response, at the band and fine code of the run with every source, splits the jitter as below. It treats the TDC's quantisation as white noise and adds every source in power, which the time-domain runs above did not bear out.

.. list-table::
   :header-rows: 1

   * - source, linear model, ps rms
     - tt
     - ss
     - ff
   * - DCO thermal
     - 0.40
     - 0.61
     - 0.29
   * - DCO flicker
     - 0.29
     - 0.36
     - 0.23
   * - fine-code quantisation
     - 0.24
     - 0.28
     - 0.25
   * - TDC quantisation
     - 0.46
     - 0.54
     - 0.42
   * - reference
     - 0.05
     - 0.05
     - 0.05
   * - dividers with TDC
     - 0.07
     - 0.10
     - 0.06
   * - sum of squares
     - 0.72
     - 0.94
     - 0.62

The noise of refbuf, the TDC and the dividers is measured by the model bench at each corner. Along each edge of the path from ref_in to the TDC's sample of tap 8, and from the ILFD's injected stage to div, ``.noise`` is run at three bias points with every node of the path held at its transient voltage, and the noise charge over the edge is divided by the node's current at its crossing, for the white and the flicker part. The sampler of tap 8 is taken as an integrator of its input over its decision window. In lock the injection pulls the ILFD's phase every cycle, so only one pass through the ILFD is counted. The sum is drawn once a reference period as white timing noise on the TDC's sample. It is an estimate, and charge kicks on refbuf's first node at tt put it about 10 % high inside an edge (notes on the edge noise).

.. list-table::
   :header-rows: 1

   * - edge noise, fs rms
     - tt
     - ss
     - ff
   * - refbuf
     - 98
     - 143
     - 71
   * - TDC line and sampler
     - 157
     - 255
     - 105
   * - ILFD
     - 149
     - 223
     - 117
   * - tspc_div
     - 153
     - 256
     - 97
   * - sum
     - 283
     - 448
     - 198

Doubled wire loads
~~~~~~~~~~~~~~~~~~

Every wire load doubled (wire = 2) stands in for layout. The table gives each row at wire = 2 from the wire-load table (``make wire-table``). There the dco, ilfd and dcc figures are the ``_wire2`` figures of the clean-clone sign-off run of commit 7a04479, and the model and loop figures are from those benches run with WIRE=2 by ``make wire-runs`` (model at commit 856a9d0 at tt and ss and 31ab3f3 at ff, loop at commit 677fd4e). All of these runs were made before the DTC, the model and loop runs with KP_AT_16 179. The same table gives the wire = 1 figure and the change for every row.

.. list-table::
   :header-rows: 1
   :widths: 20 18 14 14 14 20

   * - row
     - limit
     - tt
     - ss
     - ff
     - source
   * - dco_low
     - at most 5 GHz
     - 4.123
     - 3.551
     - 4.464
     - schematic
   * - dco_high
     - at least 8 GHz
     - 11.26
     - 8.679
     - 14.26
     - schematic
   * - dco_overlap
     - at least 15 %
     - 42.75
     - 42.58
     - 42.85
     - schematic
   * - divider_margin
     - at least 3 %
     - 29.57
     - 25.68
     - 29.23
     - schematic
   * - duty_low
     - at least 47.5 %
     - 50.01
     - 50.18
     - 49.49
     - schematic
   * - duty_high
     - at most 52.5 %
     - 50.63
     - 50.93
     - 49.98
     - schematic
   * - jitter
     - at most 5 ps
     - 1.811
     - 2.34
     - 1.483
     - model
   * - bandwidth_low, bandwidth_high
     - 3.5 to 6.5 MHz
     - 4.758
     - 3.827
     - 5.854
     - model
   * - peaking
     - at most 2 dB
     - 1.104
     - 1.367
     - 0.9201
     - model
   * - lock_time
     - at most 30 us
     - 17.24
     - 18.99
     - 17.45
     - model
   * - lock_settle
     - at least 1
     - 1
     - 1
     - 1
     - transistor loop (settling run)
   * - lock_tran
     - at least 1
     - 1
     - 1
     - 1
     - transistor loop (whole deck)
   * - ref_spur
     - at most -32 dBc
     - -62.38
     - -54.34
     - -52.86
     - transistor loop (whole deck)
   * - power
     - at most 40 mW
     - 4.347
     -
     -
     - transistor loop (whole deck)
   * - model_agreement
     - at most 20 %
     - 9.758
     - 7.829
     - 9.463
     - model and transistor loop

With every wire load doubled the loop model's bandwidth falls by 7 to 10 %, because the TDC's taps slow down, and the transistor loop locks at every corner. At ff the model bench at wire = 2 first stopped on the operating point of its DCO noise deck, and the deck now reaches every operating point by source stepping (notes on the DCO noise deck's operating point).

Crossings
~~~~~~~~~

Each block's bench was run once by ``make crossing-runs`` at each of four crossings of the corners, the model, dco and ilfd benches at commit beed98d and the dcc bench at commit ff7277a, whose bench and blocks are unchanged since (``doc/crossings.md``). All of them were made before the DTC, the model runs with KP_AT_16 179. The dco, ilfd and dcc figures are from the schematic and the model figures from the loop model on blocks measured at the crossing. Every row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - crossing
     - models
     - supply (V)
     - temperature (C)
     - rscale, cscale
   * - ss_cold
     - SS
     - 0.665
     - -40
     - 1.2
   * - ff_hot
     - FF
     - 0.665
     - 125
     - 0.8
   * - ss_fast_rc
     - SS
     - 0.665
     - 125
     - 0.8
   * - ff_slow_rc
     - FF
     - 0.735
     - -40
     - 1.2

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot
     - ss_fast_rc
     - ff_slow_rc
   * - dco_low
     - at most 5 GHz
     - 4.041
     - 3.831
     - 3.552
     - 4.465
   * - dco_high
     - at least 8 GHz
     - 9.809
     - 11.49
     - 8.685
     - 14.26
   * - dco_overlap
     - at least 15 %
     - 42.65
     - 42.31
     - 42.57
     - 42.9
   * - divider_margin
     - at least 3 %
     - 29.83
     - 27.42
     - 29.36
     - 29.63
   * - duty_low
     - at least 47.5 %
     - 50.01
     - 50.11
     - 50.08
     - 49.54
   * - duty_high
     - at most 52.5 %
     - 50.42
     - 50.66
     - 51.04
     - 50.14
   * - jitter
     - at most 5 ps
     - 1.813
     - 1.558
     - 2.069
     - 1.389
   * - bandwidth_low, bandwidth_high
     - 3.5 to 6.5 MHz
     - 4.444
     - 5.971
     - 3.987
     - 6.231
   * - peaking
     - at most 2 dB
     - 1.109
     - 0.9053
     - 1.247
     - 0.8619
   * - lock_time
     - at most 30 us
     - 15.54
     - 22.94
     - 19.94
     - 15.6

DCC mismatch over 32 seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make dcc-sweep`` ran the dcc bench at tt, ss and ff at wire = 1 over seeds 1 to 32 (commit 07236dfeaecc). Every device of the dcc, outbuf, duty_det and strongarm cells carries a threshold offset drawn from a normal distribution of 30 mV over the square root of its fin count, each seed is searched by the Verilated hcg_dcc, and the duty is measured on the spine at the 50 % crossings (schematic). No seed leaves 47.5 to 52.5 %.

.. list-table::
   :header-rows: 1

   * - corner
     - DCO
     - duty min (%)
     - duty max (%)
     - mean (%)
     - standard deviation (%)
     - final codes
     - worst seed
   * - ss
     - band 30, fine 97, 7.99979 GHz
     - 49.81
     - 50.96
     - 50.27
     - 0.23
     - 12 to 24
     - 2 (50.96 %, code 24)
   * - tt
     - band 24, fine 159, 7.99935 GHz
     - 49.86
     - 50.61
     - 50.28
     - 0.24
     - 8 to 16
     - 13 (50.61 %, code 12)
   * - ff
     - band 20, fine 174, 7.9992 GHz
     - 49.37
     - 50.33
     - 49.82
     - 0.22
     - 6 to 11
     - 18 (49.37 %, code 7)

The DCC's step on the nominal path is 0.76 % at tt, 0.75 % at ss and 0.87 % at ff (0.77, 0.87 and 0.86 % at wire = 2), and its range is 10.1 to 12.6 % each way from code 16 (dcc bench, schematic).

Power
-----

The loop bench prints the supply power of the whole transistor deck, locked at 8.0 GHz, for the analog blocks together. It does not split it by block, so the rows for single blocks come from the block benches and decks named in each row. The specification states power at tt.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 44

   * - block
     - tt (mW)
     - ss (mW)
     - ff (mW)
     - run
   * - analog blocks together, the DTC included
     - 4.38
     -
     -
     - loop bench in the clean-clone sign-off run of commit 1e32316, transistor run at 8.0 GHz, transistor loop
   * - analog blocks together, before the DTC
     - 4.15
     - 2.78
     - 6.34
     - loop bench in the clean-clone sign-off run of commit 3109bb2, transistor run at 8.0 GHz (ss and ff printed as comment lines), transistor loop
   * - dco
     - 3.46
     - 2.24
     - 5.43
     - dco bench at the code for 8.0 GHz, code drivers and output buffer included, schematic
   * - dtc at full code
     - 0.473
     - 0.358
     - 0.696
     - dtc bench through ``signoff sim`` at commit 90b9e52, with the bench's gate load in place of the TDC and lock window, code changes not included, schematic
   * - dcc with its line drivers
     - 0.156
     -
     -
     - one output path at code 16, probe deck at tt (notes on the wire = 2 miss of the DCC), schematic
   * - outbuf driving the spine
     - 0.279
     -
     -
     - as dcc
   * - strongarm at 250 MHz
     - 0.47 uW
     -
     -
     - comparator ramp deck at tt, no mismatch (notes on the comparator's offset), schematic
   * - ilfd, tspc_div, tdc, ld_window, refbuf, duty_det
     - not measured alone
     -
     -
     - in the analog total only
   * - logic at 250 MHz, locked at 8.0 GHz
     - 1.69
     - 2.02
     - 1.64
     - ``make logic-power`` on the routed netlist of ``make flow-run`` at commit 1a22f57, whose products of r are formed in every cycle as now, with the activity of a gate-level simulation of 2,000 reference cycles of tracking with the DTC's dither (tt: timed run with the typical corner's cell delays; ss, ff: the libraries of the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 0 C) corners on the zero-delay run's activity), notes on the logic's power

The total at tt is 4.38 mW of analog blocks and 1.69 mW of logic, 6.07 mW against the specification's 40 mW. The logic's power covers tracking only, and exceeds the architecture's 1.2 mW for the logic. Before the DTC the logic drew 0.85 mW at tt (routed netlist of the flow bench in the clean-clone sign-off run of commit 08bd2a6). The DTC's dither changes in every cycle, so the three products of its subtraction switch in every cycle, and their glitches are the largest part of the rise. Before the sequencer's products shared one squarer and one multiplier the logic drew 0.58 mW at tt (routed netlist of commit cd4bdd8), and the shared arithmetic raised the dynamic power of the combinational logic and the clock tree (notes on the logic's power). On the logic before the DTC the flow's own report gave 8.30 mW at the fast corner and 6.76 mW at the slow one with OpenSTA's default activity (0.1 at every input, propagated through the arithmetic), an upper bound that is not used.

Logic implementation
--------------------

``hcg_ctrl`` goes through the stock OpenROAD flow (ORFS) on the ASAP7 SLVT cells by ``make flow-run``, from ``flow/config.mk`` and ``flow/constraint.sdc``. Synthesis uses the slow libraries, and repair and timing use the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 0 C) NLDM libraries, with a 5 % derate (early 0.95, late 1.05), 50 ps of setup and 10 ps of hold uncertainty. The slow libraries sit below the specification's 0.665 V, so the setup slack is pessimistic. The core is set by 40 % utilisation and a placement density of 0.55.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - figure
     - value
     - run
   * - cells at synthesis
     - 8,926
     - flow bench in the clean-clone sign-off run of commit 5908313 (the synthesis report of its ORFS run)
   * - worst setup slack, slow corner
     - +96.3 ps
     - as above
   * - worst hold slack, fast corner
     - +16.9 ps
     - as above
   * - routing violations
     - 0
     - as above
   * - flow time
     - 1,108 s of wall time and 36 core-minutes on 4 threads
     - as above

The port budgets below are those of the SDC, in ps from the rising edge of ref at 250 MHz.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - ports
     - budget
     - reason
   * - q[15:0], in1, in2, cmp_q
     - arrive 0 to 800 ps after ref rises
     - launched by the analog blocks on ref, captured by the logic on the falling edge
   * - reg_write, reg_address, reg_write_data
     - arrive 0 to 1,000 ps after ref rises
     - the SoC bus launches on ref and reads reg_read_data in the same cycle
   * - reg_read_data, locked, cal_fail, state
     - required 1,000 ps before the next rising edge
     - as the bus inputs
   * - divq_i, divq_q
     - 300 ps at most to the first flop of each synchroniser, no hold check
     - asynchronous to ref
   * - rst_n
     - 500 ps at most, no removal check
     - reaches only the reset synchroniser
   * - fine, band, ilfd_code, n, sync, dco_en
     - settled 500 ps after ref rises
     - the DCO, ILFD and divider see a new code early in the cycle
   * - dcc_code, det_rst, det_chop
     - settled 500 ps after ref falls
     - the detector settles in the rest of the low phase
   * - cmp_clk
     - within 300 ps of ref
     - ref gated by a flop that changes only while ref is low

The flow runs inside the sign-off run on four threads. Every repair_timing call of the flow is bounded to 500 iterations, and the flow bench stops after the floorplan's repair when the worst setup slack there is below -500 ps, printing that slack (the clean design sits near +100 ps there). Its planted fault, the clock period written in ns in the picosecond SDC, therefore stops after the floorplan in about two minutes and fails flow_setup.

Unmet rows and open items
-------------------------

Every row of the specification is met at tt, ss and ff at both wire scales in the clean-clone sign-off run of commit 5908313, which ended in SIGNOFF PASS, and the four planted faults were caught there (dco_coarse_order failed dco_overlap at -125.3 %, fine_unit failed bandwidth_high at 50.1 MHz, sar_sign failed logic_bench with 131 failures and sdc_units failed flow_setup at -3,355 ps after the floorplan). In the run before it, of commit 08bd2a6, fine_unit was not caught, because the model bench stopped on the first forced-retry start that held no lock and sign-off read no figure from it. A start that never locks now counts as a failure of the run's length (notes on the retry). ``signoff run --release`` on a clean clone of commit 5908313, which allows nothing open, also ended in SIGNOFF PASS with every row and fault.

No row of the specification is unmet. The items below are design targets of the architecture and open items of the verification.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - item
     - state and reason
   * - ILFD divide-by-3
     - The ILFD still divides by 3 near three times its free-running frequency (see Frequency plan), so a false lock is caught only by the sequencer's band check.
   * - ILFD map lean
     - The ILFD's lock centres sit below 2 code at every corner (see Frequency plan), taken up by MAP_OFFSET_RESET = -1. Fewer fixed units in the ILFD would centre the map in the block.
   * - gear shift on transistors
     - The gear shift of phase mode has run only in the logic bench's behavioural loop and the loop model. The loop bench starts in tracking, so phase mode never runs on transistors.
   * - divider ratio bench
     - The transistor ILFD and tspc_div into the Verilated FD (``make ilfd-ratio``) found no ratio or sign failure at tt, ss and ff over every N2 from 10 to 16. At 5 to 19 core-minutes a channel the program stays outside the sign-off bench.
   * - DCC targets
     - The DCC's step (see DCC mismatch over 32 seeds) exceeds the architecture's design target of 0.6 %, traded for its range of 10.1 to 12.6 % each way. The duty rows are met at both wire scales.
   * - DCC bias at ff
     - At ff every sample settles about 0.5 % below 50 %, most likely the difference between the spine's area, which the detector compares with half the supply, and its 50 % crossings.
   * - DCC code held
     - The code is held after each search, so a later move of the temperature or the supply across its range takes the duty outside 47.5 to 52.5 % until a restart (see Operation).
   * - output path power
     - The power of the detector and comparator is measured only in the loop bench's whole transistor deck at tt, not by the dcc bench.
   * - phase noise margin
     - L(1 MHz) at 8 GHz is -88.1 dBc/Hz at ss against the architecture's design target of -88, inside the error of the estimate from the impulse sensitivity function and .noise.
   * - edge noise estimate
     - The noise of refbuf, the TDC and the dividers is an estimate from ``.noise`` at bias points along each edge. Charge kicks checked its sensitivity on refbuf's first node at tt only (about 10 % high inside the edge, with a smaller part ahead of the edge left out). The sum is above the architecture's 0.3 ps for this source at ss (0.448 ps) and at the fast and hot crossing (0.382 ps), where the architecture states it at tt (0.283 ps).
   * - sync phase
     - No bench measures where the divider's sync release puts div, so the model scans 32 start phases.
   * - TDC sampler history
     - The samplers' set-keeper latches now sit behind inverters that switch high (80 devices in tdc and ld_window). In the loop bench at tt a threshold moves at most 0.17 ps with the previous decision among the taps and 0.14 ps among the window's edges, against about 5 ps before (notes on the TDC samplers' history). At ss the search ended undecided on one tap, because the measured offset scatters by 0.2 to 0.4 ps between transients, so the loop bench fails there until the search allows for it. ff was not run, and the search's cost is far above the 6 core-minutes aimed at.
   * - DCO step dependence
     - The simulated DCO runs about 0.07 % faster at a 1 ps maximum step than at 2 ps, and a deck with XSPICE devices, where ngspice cuts trtol to 1, reads the ring about 3.6 MHz faster at 8 GHz at ff than the fine table. The loop bench scales the model's table to its transistor run, and the range and overlap rows keep their margins of several percent.
   * - cold start
     - The usual cold start takes 16 to 20 us against the architecture's design target of 12 us. The specification's 30 us is met, with one forced retry too (see Operation).
   * - DCC sweep
     - The 32-seed DCC sweep was made before the search deck took ngspice's default trtol and started on the first reference edge. Under the new deck two samples end one code apart (seed 2 at ss, seed 1 at ff), and seeds 1 to 8 at tt end at the same codes with duties 0.03 to 0.06 % lower (``make dcc-sweep DCC_SWEEP_CORNERS=tt DCC_SWEEP_SEEDS=8`` at commit 4f7dc0b). The whole sweep has not been rerun.
   * - kit notes
     - Traps of ngspice found in the bench work (trtol cut to 1 by XSPICE devices, a solution of NaN behind a step cut to 2.5e-24 s, source stepping that stalls in deep subthreshold at ss and -40 C until rshunt is set) and the measured cost of a time point belong in the kit's notes, which the project cannot edit.
   * - CI time
     - The clean-clone run of ``.ci/run`` at commit 5908313 took 2,342 s on 8 cores (sign-off's benches 1,794 s, its faults 430 s), and that of commit 7d0804f 1,858 s on the otherwise idle machine, within the architecture's 75 minutes but over the specification's aim of 30 minutes. Each bench is within its budget of core-minutes in that run (see the README). The run on two cores is not timed.
   * - logic power
     - The logic's power covers 2,000 cycles of tracking on the 8.0 GHz channel, not the cold start, other channels or bus traffic, and is not in the transistor power row.
   * - cmp_clk gating check
     - OpenSTA infers no clock-gating check on the gate that forms cmp_clk, so the SDC times the enable with a zero output delay and bounds the clock's delay. Freedom from glitches rests on the flop changing only while ref is low.

Plots
-----

Every plot below was drawn by ``make plots`` from the clean-clone sign-off run of commit 5908313, before the DTC and with KP_AT_16 179.

.. figure:: img/dco-tuning-tt.png

   DCO frequency against fine code for every coarse band at tt, with the 5.0 and 8.0 GHz limits marked. Measured by the dco bench (schematic), every band at fine codes 0 and 255 and the measured fine codes of the band that holds 8.0 GHz.

.. figure:: img/dco-tuning-ss.png

   DCO tuning curves at ss from the dco bench (schematic), drawn as at tt. The top of the range at ss is the tightest end of the coverage.

.. figure:: img/dco-tuning-ff.png

   DCO tuning curves at ff from the dco bench (schematic), drawn as at tt. At ff the bottom of the range lies nearest the 5.0 GHz limit.

.. figure:: img/lock-model-tt.png

   A cold start on the 8.0 GHz channel in the loop model at tt, showing the DCO frequency while it runs, the sequencer state and ILFD code through the SAR search and relocks, and the phase error through lock. The model runs hcg_ctrl itself on the model bench's block records at tt.

.. figure:: img/lock-loop-tt.png

   Phase error of the divided clock at each reference cycle in the loop bench at tt, in the settling run (behavioural DCO and dividers, transistor refbuf, tdc and ld_window) with the lock flag at cycle 36, and in the ten-cycle run of the whole transistor deck from a 30 ps error, beside the loop model on the same step.

.. figure:: img/phase-noise-tt.png

   Phase noise of the output at 8.0 GHz (N2 = 16) at tt from the loop model. The coloured curves are the linear model's density of each source, with its jitter from 10 kHz to 125 MHz in the key. The grey curve is the periodogram of the time-domain run with no random source (954 Hz bins, the largest bin of each of 400 log-spaced groups), whose peaks are the TDC's limit cycle at 153 kHz and its harmonics. The time-domain runs and the largest spur are listed in the corner. Drawn by ``make plots`` at commit 5908313 from the block records and model bench log of the clean-clone sign-off run of that commit. The curves and the time-domain figures are the model rerun on those records, and jitter_ps is the bench's own. The DCO's noise is an estimate from the impulse sensitivity function and .noise.

.. figure:: img/phase-noise-ss.png

   Phase noise by source at ss from the loop model, drawn as at tt. The limit cycle runs at 14.5 kHz.

.. figure:: img/phase-noise-ff.png

   Phase noise by source at ff from the loop model, drawn as at tt. The limit cycle runs at 123 kHz.
