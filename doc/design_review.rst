Design review
=============

The architecture was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan by reading and arithmetic, and reported only faults that they could show. A second reading of the plan and the specification added three cases (S1 to S3). After the first loop closed at tt, the revised plan was broken again by a reviewer who had no part in the revision, working from a capacitance model fitted to the measured first cut and a discrete model of the PI loop (R8 to R14). The logic as built departs from the plan in its relock order, its frequency mode and its band check, so it was reviewed in the same way by running hcg_ctrl around a behavioural model of the DCO and the ILFD scaled for the slow and fast corners (L1 to L5). Once every row had been met at tt, ss and ff, a clean-clone sign-off run of the built design was read and the plan was broken a third time on the cost of its own verification and on the jitter budget (R15 to R20). The table keeps each fault, its severity, the fix and the test or run that covers it. Where that test comes with a later part, the row says so, and the part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - After a SAR bit, relock can end with the frequency between the FD's resolution (0.78 %) and the TDC's capture (0.34 %), so the phase takes 500 to 1,250 cycles to reach the line and the cold start passes 30 us or ends in cal_fail. 2 code + map_offset could also wrap past band 31.
     - high
     - Frequency mode until the FD count is at most one in a 512-cycle window, then sync re-phases the divider on a ref edge and the PI runs on the clipped TDC reading (all ones +8, all zeros -8, the falling-edge pattern -8). map_offset is signed and the band is clamped.
     - Built in hcg_seq, hcg_fd and hcg_pi. The logic bench closes the loops around a behavioural model with cold starts at N2 = 10 to 16. Its R1 case (0.5 % off at half a period, N2 = 14) took 822 cycles of phase mode against the 512 it checks once the gains were lowered for 5 MHz. The phase path's gear shift (both gains times 8 after four clipped TDC readings in a row, in phase mode before lock) brings it within 512, and the case now runs 0.5 % fast and slow, each checked to use the gear; a sweep of 60 relocks on the behavioural model gave at most 234 cycles (notes on the gear shift). The gear has not run on transistors, since the loop bench starts in tracking (pending). The model's cold starts over N2 = 10 to 16, 32 start phases and map_offset off by 2 bands give lock_us at every corner.
   * - R2
     - A stopped DCO held the ILFD's footer on, so the SAR tuned a free-running frequency that is not the centre of the lock range. A footer on every stage lets the ring lock as a divide-by-3, so the loop can lock at 7.5 GHz on the 5.0 GHz channel.
     - high
     - Injection into one stage through a coupling capacitor onto a footer biased at its running average. A lock whose band is far from the map restarts the search.
     - The ilfd bench scans the SAR's code on the 5.0 GHz channel from 1.0 to 3.5 times its free-running frequency at every corner and prints where it divides by 3, and prints the offset of the free-running frequency from the lock-range centre. The divide-by-3 lock is still possible, so the band check carries this case. The logic bench's divide-by-3 case (caught and retried, also at ff) and the model's false-lock distance cover it.
   * - R3
     - The binary search can keep a code almost a step from the target, and the lock detector can stop the search on a partial code with 0.2 % of lock range left.
     - high
     - After bit 0 the neighbouring code is measured and the smaller FD count wins. The early stop is honoured only for the code just measured, inside its lock range less 3 %.
     - Built in hcg_sar and hcg_seq. The logic bench covers the target 1.1 codes above the bit-1 code and a code below the target less than 1 % off, and the ilfd bench prints the margin at the code the SAR keeps (sar_margin_pct) at every corner.
   * - R4
     - Loop gain spread of up to 3.8:1 from the 1/f term, passive spread between the fine bank and the TDC, and two cycles of latency, so bandwidth_high fails at ss and at 5.0 GHz.
     - high
     - Kp and Ki scale as 1/N2. The TDC taps carry the same MOS varactor unit as the fine bank. One cycle of latency (capture on ref's falling edge, code on the next rising edge).
     - The shared unit loads the DCO's banks, the ILFD's bank and the TDC taps. The loop bench prints the loop gain against tt at every corner (0.856 at ss). The model's bandwidth and peaking at N2 = 10, 13 and 16 at every corner judge the spread.
   * - R5
     - A binary fine bank of 57 aF bits under 0.15 fF of wire on each switch net loses its low bits' weight, so the proportional path rounds to zero near lock and the jitter reaches 14.6 ps rms.
     - high
     - A fine bank of 255 equal digitally driven MOS varactor units with no floating switch net, a first-order sigma-delta dither of the fine code's fractional bits, and a DCO target of -84 dBc/Hz at 1 MHz.
     - The dco bench measures 17 fine codes (each bit, each carry and the 8 GHz code) at every corner, fits the table and prints its DNL (at most 0.18 LSB). A run of all 256 codes at tt agreed with the fit within 0.31 LSB. The model's jitter uses the fitted table.
   * - R6
     - A 300 ns transistor settling run ends before a 64-cycle lock flag can rise and be seen to hold, and the full transistor deck at every corner pushes CI to 90 minutes on 2 cores.
     - medium
     - Lock flag after 32 cycles. settle_locked means the flag rose and held 32 cycles before the run ended. The two-run form (behavioural settling run, ten transistor cycles) unless a measured 2 ns slice projects under 30 minutes a corner.
     - The loop bench prints the flag's rise cycle and the cycles it held, at every corner. Its stage times are in the notes on its cost. The timed run on two cores is not made yet.
   * - R7
     - The outbuf after the sensing point adds mismatch outside the duty loop, and the search ends up to a full DCC step off, for 2.4 % against the 2.5 % row.
     - medium
     - Sense the duty cycle at the spine node after outbuf, a final rounding decision in the DCC search, and an outbuf tapered from at least 16 fins.
     - The dcc bench runs the search through the Verilated hcg_dcc on the transistor output path at the spine node over 8 fixed mismatch samples at every corner, at wire = 1 and wire = 2 in the same run. With every wire load doubled the outbuf's gain on the spine reached 2.0 at ss and one sample ended at 44.55 %, so the DCC is now four times larger and the outbuf's last stage 80 and 120 fins (notes on the wire = 2 miss). The 32-seed sweep (make dcc-sweep) is recorded in the DCC mismatch sweep.
   * - S1
     - With map_offset off by two bands, a correct lock sits three bands from the map and is taken as a loss of lock. The same search then gives the same lock without end, and cal_fail is never set because only a failed final pick counts as a retry.
     - high
     - The band check allows the permitted map error plus one band of code rounding, its restarts count as retries, and the model's cold starts require that lock holds after it is declared.
     - Built in hcg_seq. The logic bench covers map_offset off by 2 bands (the lock is kept), the calibration that cannot succeed (cal_fail after 3 retries) and a lock that must hold after it is declared. The model's cold starts span map_offset -2 to +2.
   * - S2
     - The transistor loop runs only at N2 = 16 with the FD idle, so a reversed divq order or a wrong modulus decode passes every row.
     - high
     - n holds N2 - 1, and divq_i leads divq_q by a quarter of their period. Every N2 runs on the transistor ILFD and tspc_div into the Verilated FD at every corner, checking the ratio and the FD sign.
     - The ratio program (make ilfd-ratio) runs the transistor ILFD and tspc_div at every N2 into the Verilated hcg_fd, above and below the channel. It found no ratio or sign failure at tt, ss and ff. It takes 5 to 19 core-minutes a channel, so it is a make target outside sign-off (pending).
   * - S3
     - A band step during tracking moves the integrator by the band's width in fine codes, but nothing fixes that width over corners, so a 10 % width error leaves a 55 ps phase step and lock is lost.
     - medium
     - Each coarse step is built from a fixed number W of the fine bank's varactor units, and the logic uses W when it steps bands.
     - The dco bench measures W at every corner (180.03 at tt, 180.14 at ss, 180.09 at ff). The logic bench covers two band steps in relock and in tracking, and the model's drift case steps bands while tracking without losing lock.
   * - R8
     - The DCO covers 3.78 to 6.47 GHz at ss and 5.60 to 11.66 GHz at ff, so dco_high fails at ss and dco_low at ff. The 20 nm unit tunes by 2.0 and the ring by 1.85.
     - high
     - The shared unit is one fin of nmos_lvt at 60 nm. The DCO takes 3 units as its own unit, with fixed units that place the range, and the ring and banks were scaled three times for noise. Each band step is 180 units.
     - The dco bench at every corner: 4.12 to 11.27 GHz at tt, 3.55 to 8.68 GHz at ss and 4.46 to 14.26 GHz at ff, with a band overlap of at least 42.5 %. With every wire load doubled in the same run the range moves by less than 0.1 % (3.55 to 8.68 GHz at ss). At the crossings the range is widest at ss, 0.665 V and -40 C (4.04 to 9.81 GHz), so ss at 125 C stays the slow corner.
   * - R9
     - At ss the ILFD's top code locks only up to 7.65 GHz, against 8.24 GHz.
     - high
     - The ILFD uses the DCO's inverter and the shared unit, with fixed units that give it the DCO's share of fixed load, so its codes move with the DCO's bands.
     - The ilfd bench at every corner (divider_margin, the margin at the SAR's code, the map error).
   * - R10
     - The loop bench took 70 core-minutes at tt, and device evaluation sets the cost.
     - medium
     - Fewer instances in tdc (422) and ld_window (101), one placement pass for both runs, the two runs side by side, and every stage started as soon as its inputs exist.
     - The loop bench prints the time of each stage. Through `make run-bench` it took 51 core-minutes and 28 minutes of wall time at tt, 47 and 25 at ss and 92 and 51 at ff, where the whole deck needs a 1 ps step, against 45 core-minutes and 30 minutes. The budget stays open (pending).
   * - R11
     - Decks were copied for each corner, and the DCO deck loaded its output with an ideal 4 fF.
     - medium
     - One bench a block, run at every corner from the corner's header, each block loaded by its real next stage.
     - The dco, ilfd, dcc, model and loop benches in the sign-off configuration. The dco bench loads the DCO with the ILFD, the DCC and the wire.
   * - R12
     - At tt on N2 = 15 the bit-3 trial is kept and stops the search early, and frequency mode takes the DCO 5 bands from the map, so the correct lock is called false on every retry.
     - high
     - The band at a lock is checked once against the expected band, which adds the target's offset from the code's last measure count.
     - Logic-bench cold starts at N2 = 12 and 15 and the divide-by-3 case on the 5.0 GHz channel.
   * - R13
     - The ILFD's footer and header currents are set by 8.7 kOhm times rscale, so its free-running frequency moves against the DCO's by -1.8 to +3.0 bands over the passive spread.
     - medium
     - The bias comes from a transistor replica of the ring stage.
     - The ilfd bench's map error at every corner, at most 1.08 bands. At the crossings it is 1.29 bands at ss with the passives at 0.8 and 1.44 bands at ff, 0.665 V and 125 C, inside the band check's allowance of the map error plus one band.
   * - R14
     - The TDC's and the lock window's load units had the gate at VSS and the drain on the tap, so the loop gain was 0.84 of tt at ss and 1.28 at ff.
     - medium
     - The taps carry the shared varactor cell with the gate on the tap and the line on VSS.
     - The loop bench's loop gain against tt (0.856 at ss) and the model's bandwidth at every corner.
   * - R15
     - The flow (80 core-minutes on two threads) and its planted fault inside sign-off take CI to about 122 minutes. Each bench starts several decks at once, so up to 20 processes shared the 8 cores, and the loop bench at ff, the longest, started 17 minutes in and ran alone for the last 25.
     - high
     - Every ngspice run takes a core from a machine-wide pool of lock files, one process a core, and the loop bench's decks take a free core first. The flow runs on four threads with its repair bounded, and the sequencer's once-a-window products share one squarer and one multiplier (8,772 cells at the flow's synthesis against 10,036). The locked rows and the configuration list the benches longest first.
     - The benches print their CPU seconds. Under the pool the same decks took 2.1 to 2.8 times less CPU than in the earlier runs (notes on the DCO and ILFD benches). The clean-clone run of ``.ci/run`` at commit d08a461 took 2,243 s on 8 cores with the flow and every fault in sign-off (benches 1,663 s, faults 464 s), and in it each bench kept to its budget a corner: loop 24.5 to 35.5 core-minutes, dcc 16.6 to 17.8, model 6.4 to 7.7, dco 3.7 to 4.1, ilfd 3.4 to 4.1, flow 32 (README, CI time).
   * - R16
     - At ff the whole transistor deck stops at a 2 ps step and is rerun at 1 ps, so the loop bench needs 92 core-minutes and about 49 minutes even alone.
     - high
     - The divider's nodes between series devices held only 0.024 fF of gate overlap, because the kit's cards give a diffusion no capacitance, and the deck went to NaN on the divider's terminal count. Each of those 64 nodes now carries 0.05 fF of diffusion. The placement pass starts beside the ILFD's lock check and the transistor run right after it.
     - Loop bench at ff (``make run-bench``, commit e434d52): both whole-deck runs at 2 ps from their first attempt, every loop row met, 2,116 s of CPU (notes on the loop decks at ff).
   * - R17
     - The planted SDC-units fault makes repair chase -3.9 ns of slack for 5,427 s, past the bench's time-out.
     - high
     - Every repair_timing call is bounded by MAX_REPAIR_TIMING_ITER through a stage hook, and the flow bench stops after the floorplan's repair when its worst setup slack is below -500 ps, printing that slack. The clean design sits at +104 ps there.
     - The flow by hand (notes on the flow): the clean run to its end with +95.6 ps setup, +17.4 ps hold and no violation in 38.9 core-minutes, and the fault stopped at -3235 ps in 122 s. In the clean-clone sign-off run of commit d08a461 the sdc_units fault was caught at -3,348 ps in 155 s.
   * - R18
     - The jitter split does not add up. The random sources add 2.1 to 3.7 times their linear power in the time-domain runs, above the DCO's 0.9 ps target.
     - medium
     - The model prints the time-domain jitter with one source on at a time and with none, and the largest spur of the noiseless run with its offset, and the budget is judged on those. The dividers', refbuf's and TDC's noise is measured at each corner from ``.noise`` at bias points along each edge instead of an assumed count of ring stages.
     - Model bench in the clean-clone sign-off run of commit 5908313: the run with no random source gives 1.51, 1.90 and 1.22 ps at tt, ss and ff against 1.66, 2.06 and 1.39 ps with every source, and its largest tone, the limit cycle's fundamental, lies at -25.6 dBc and 153 kHz at tt. The measured edge noise is 283, 448 and 198 fs. The DCO's share still exceeds its 0.9 ps target (1.15 ps for flicker alone less none at tt), and the limit cycle is not judged by any row, so both stand in the pending list (dco-jitter-share, tdc-limit-cycle).
   * - R19
     - A retry repeats the whole search, so a false lock found at the final check gives a lock near 40 us at ss, and the model never forces a retry.
     - medium
     - A retry keeps the SAR's result, the measured band gain and the codes that failed, and relocks at once on the other code of the final pair (or the final code again when no other is left) instead of searching again. The model adds cold starts with one forced retry at every corner, the ILFD made to divide by 3 from the relock that ends the search until the retry.
     - The model's forced-retry cold starts on the block records of the clean-clone run of commit d08a461 locked in 23.5, 25.1 and 22.1 us at tt, ss and ff (32.9, 36.0 and 31.0 us with the earlier retry), and at the four crossings in 21.4 to 29.3 us (model bench by ``make crossings`` at commit beed98d, ff at 0.735 V and -40 C with the passives at 1.2 the slowest). The logic bench's divide-by-3 cases relock without a new search and lock within 30 us (notes on the retry).
   * - R20
     - The dco bench's noise deck fails its operating point at ss, -40 C and 0.665 V on the current design, and the crossings were recorded on an earlier commit.
     - medium
     - The noise decks reach their operating point at every corner and crossing, and the crossings are rerun on the design as it stands whenever a bench changes.
     - The DCO's noise decks and the new edge-noise decks reach their operating points with rshunt (1e10 and 1e9 Ohm), which ``.noise`` leaves out, because source stepping from deep subthreshold stalled at ss and -40 C (notes on the DCO noise deck's operating point and on the edge noise). ``make crossings`` with the model, dco and ilfd benches at commit beed98d and the dcc bench at ff7277a, whose bench and blocks are the same, met every entry at all four crossings (``doc/crossings.md``).
   * - L1
     - The band check used the typical corner's band gain, so at ss and ff a correct lock was called false until cal_fail (ss, N2 = 10, map error -2).
     - high
     - The band gain is measured in each cold relock from its first frequency-mode move and the change of count it causes, and the check compares positions in fine codes.
     - Logic-bench cold starts at ss and ff scaling (0.745 and 1.19) with map errors -2 to +2 at N2 = 10, 12, 14 and 16.
   * - L2
     - A cold start with one retry took 38 us at ff, N2 = 10, because code 0 was relocked three times without a measure of its own.
     - high
     - Code 0 is measured when bit 3 clears, and its lock can stop the search.
     - Logic-bench divide-by-3 case at ff, N2 = 10 (16.1 us with the retry).
   * - L3
     - A relock that cannot lock took 7.4 us to abandon and then ran again.
     - medium
     - A long window reading more than 16 after a short window of at most 2 abandons the relock, and an abandoned code is not relocked in the same search.
     - Logic-bench impossible-relock case.
   * - L4
     - The early stop left 1.6 to 2.5 % ILFD margin against the 5 % target, and the drift case drifted the DCO alone.
     - medium
     - EARLY_STOP_COUNT = 19, and the ILFD code follows the DCO's position in tracking.
     - Logic-bench early-stop margin case at ff, and the DCO and ILFD drifting together at N2 = 15 and 16.
   * - L5
     - The logic reference gave the frequency-mode move for negative counts with the wrong sign.
     - low
     - The reference gives the move as g (-c + c^2 / 128), as the logic computes it.
     - None, a text fault.

Fractional-N extension
----------------------

Once every row had been met inside sign-off, the plan's fourth revision added a 10-bit DTC in the reference path, a subtractive dither of the TDC, a first-order fractional accumulator with a learned DTC gain, a triangular spread-spectrum mode and a loop-gain calibration at lock. Before it was written, the built design was read from a clean-clone sign-off run, and the revision was broken by a reviewer who had no part in it, by reading and arithmetic with small discrete-time sketches of the loop, the probe and the code's rounding. The integer-mode DTC and the dither are built. The fractional mode, the spread spectrum and the loop-gain calibration are not, and their rows stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R21
     - tspc_div loads n[3:1] at each half period and n0 acts near the end of the low half, so an n changed in mid-count gives one count the next one's length. On N2 = 13 with F = 32768 every count of N2 + 1 comes a cycle early and the divided edge is one ILFD period (296 ps) late before each carry, 148 ps either way once the loop removes the mean, against the TDC's 50 ps. The loop cannot lock, and the spread spectrum fails the same way.
     - high
     - The divider captures n once a count in a register of its own, at the load that starts the high half, and both halves use that copy. n is set on ref's falling edge one cycle ahead, about 1.5 ns before the capture.
     - Not built. In integer mode n changes only with a write of N2, which restarts the search, so the built loop never meets the case. A divider deck with a new n every cycle at every corner, odd and even N2 and counts 9 to 16, and the fractional transistor run on an odd N2 (frac_tran) come with the fractional mode, and the rows stand pending.
   * - R22
     - The DTC's gain g starts from the LSB at tt, 28 % off at ss and 15 % at ff. Between carries the residue ramps and a type-2 loop follows a ramp, so only the cycles after a carry inform g, once every 4,096 cycles at N2 = 10 and F = 16. The first carry then steps the phase by 112 ps at ss, outside 2dT for 9 cycles, and the lock is lost.
     - high
     - A zero-mean training pattern on the accumulator's input moves the residue above the loop's bandwidth on every channel where the counts stay within 9 to 16, in integer mode too, so g converges in phase mode, before the lock count.
     - Not built. In integer mode the residue is held at one half and g only places the code's mean, so a wrong g moves the lock point by a fixed time and nothing else. frac_lock_time with F = 16 at N2 = 10 at every corner and logic-bench cases with g started 30 % off both ways come with the fractional mode.
   * - R23
     - The loop-gain calibration was placed after the final relock and before the lock flag, but only CHECK knows that a relock was the last one. Run in every relock it adds 10 to 12 us to a cold start, run on the final pick alone an early stop skips it, and a probe of 8 codes for 8 cycles swings the phase by about 30 ps, outside dT.
     - high
     - The calibration runs once a search, in a state entered from CHECK when a lock is accepted, with the lock flag held and the DCC search after it. The probe and the dither stay inside 2dT at every corner (m about 6 at ff), and the estimate's standard deviation is at most 1.5 % within 1.5 us.
     - Not built. bandwidth_cal_low and bandwidth_cal_high stand pending, and the bandwidth is still set by the fixed gains (bw_mhz in the model bench at every corner).
   * - R24
     - The fractional spur budget took twice the sideband of a timing modulation, so it allowed a DTC bow of 2.2 ps for -40 dBc where 1.0 ps is the limit (0.31 ps for -50 dBc). It also left out the rounding of the DTC code, a sawtooth of one LSB whose tone moves with F (-42 dBc at 8 GHz for a 1.0 ps LSB).
     - medium
     - The code's rounding error e is subtracted with the dither, the bow is budgeted at 1.0 ps for the row and 0.31 ps for the target, a second-order term of the DTC's curve is calibrated from the start, and the DTC bench reports the bow after a best-fit line and after a best-fit parabola.
     - Partly built. The DTC bench prints the bow after a best-fit line (0.416, 0.561 and 0.474 ps at tt, ss and ff) and after a best-fit parabola (0.415, 0.476 and 0.475 ps), inside the row's 1.0 ps and above the target's 0.31 ps (``signoff sim`` of the dtc bench at commit 90b9e52). The logic subtracts the code's rounding e with the dither, a constant in integer mode. The calibration of the second-order term and frac_spur on the fractional channels come with the fractional mode, and the rows stand pending.
   * - R25
     - The CPU budgets of the revision added up to 480 core-minutes, which at the measured packing of the sign-off run (7.8 cores busy in the bench phase, 5.8 in the faults) is 66 minutes, past the 60-minute line.
     - medium
     - The budgets are cut to 112 core-minutes a corner and about 420 in all: loop 60, dcc 20, model 14, dtc 6, dco 6, ilfd 6, logic 3, flow 40 and the faults 45.
     - Each bench prints its CPU seconds (``cpu_s``), and the README's table of CI time gives them for every bench and fault from the clean-clone run of ``.ci/run`` that it names. The model bench measured 549 to 600 s of CPU a corner with the DTC (``signoff sim`` at commit df7f512), the dtc bench 168 to 242 s (commit 90b9e52), and the loop bench without the samplers' history search stays inside its 60 core-minutes; the flow took 49.5 core-minutes, over its 40 (pending list, flow-cost).
