Design review
=============

The architecture was reviewed before design by reviewers who had no part in it. They worked concrete cases through the plan by reading and arithmetic, and reported only faults that they could show. A second reading of the plan and the specification added three cases (S1 to S3). The table keeps each fault, its severity, the fix and the test or run that covers it. Where that test comes with a later part, the row says so, and the part stands in the pending list.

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
     - The clipped reading is built and covered by the PI testbench (decode cases and the sign over a whole period). The divider's sync is built and covered by the tspc_div bench at tt. The frequency mode, the clamp and the model's cold starts come with the sequencer and the model (pending).
   * - R2
     - A stopped DCO held the ILFD's footer on, so the SAR tuned a free-running frequency that is not the centre of the lock range. A footer on every stage lets the ring lock as a divide-by-3, so the loop can lock at 7.5 GHz on the 5.0 GHz channel.
     - high
     - Injection into one stage through a coupling capacitor onto a footer biased at its running average. A lock whose band is far from the map restarts the search.
     - tb/ilfd_ratio.sp at tt prints the division ratio from 1.0 to 3.5 times the free-running frequency, and tb/ilfd_tt.sp the offset of the free-running frequency from the lock-range centre (0.068 of the half range). The ratio run still shows a divide-by-3 near 3.0 times, so single-stage injection alone does not close this case and the band check carries it (pending with the sequencer, as are every corner and the ilfd bench).
   * - R3
     - The binary search can keep a code almost a step from the target, and the lock detector can stop the search on a partial code with 0.2 % of lock range left.
     - high
     - After bit 0 the neighbouring code is measured and the smaller FD count wins. The early stop is honoured only for the code just measured, inside its lock range less 3 %.
     - Comes with the SAR, the ilfd bench's margin at the code the SAR picks, and the logic bench (pending).
   * - R4
     - Loop gain spread of up to 3.8:1 from the 1/f term, passive spread between the fine bank and the TDC, and two cycles of latency, so bandwidth_high fails at ss and at 5.0 GHz.
     - high
     - Kp and Ki scale as 1/N2. The TDC taps carry the same MOS varactor unit as the fine bank. One cycle of latency (capture on ref's falling edge, code on the next rising edge).
     - The shared unit is built into dco and tdc. The latency is covered by the PI testbench and the co-simulation smoke deck. The gain table and the model's bandwidth at N2 = 10, 13 and 16 at every corner come with the register block and the model (pending).
   * - R5
     - A binary fine bank of 57 aF bits under 0.15 fF of wire on each switch net loses its low bits' weight, so the proportional path rounds to zero near lock and the jitter reaches 14.6 ps rms.
     - high
     - A fine bank of 255 equal digitally driven MOS varactor units with no floating switch net, a first-order sigma-delta dither of the fine code's fractional bits, and a DCO target of -84 dBc/Hz at 1 MHz.
     - The bank is built into dco (bit k drives 2^k units). The dither average is covered by the PI testbench. The 256-code DNL sweep and the model's jitter come with the dco bench and the model (pending).
   * - R6
     - A 300 ns transistor settling run ends before a 64-cycle lock flag can rise and be seen to hold, and the full transistor deck at every corner pushes CI to 90 minutes on 2 cores.
     - medium
     - Lock flag after 32 cycles. settle_locked means the flag rose and held 32 cycles before the run ended. The two-run form (behavioural settling run, ten transistor cycles) unless a measured 2 ns slice projects under 30 minutes a corner.
     - The loop bench prints the flag's rise cycle and the cycles it held (rows lock_settle_tt and lock_tran_tt). At tt the flag rose at cycle 38 and held 34 cycles. A 2 ns slice of the whole transistor deck took 96.8 s at tt and 99.8 s at ss, so the bench takes the two-run form. The bench's times are in the notes on its cost. The timed run on two cores is not made yet.
   * - R7
     - The outbuf after the sensing point adds mismatch outside the duty loop, and the search ends up to a full DCC step off, for 2.4 % against the 2.5 % row.
     - medium
     - Sense the duty cycle at the spine node after outbuf, a final rounding decision in the DCC search, and an outbuf tapered from at least 16 fins.
     - The top netlist wires the detector to the spine node. The search and the 8-seed bench come with hcg_dcc and the dcc bench (pending).
   * - S1
     - With map_offset off by two bands, a correct lock sits three bands from the map and is taken as a loss of lock. The same search then gives the same lock without end, and cal_fail is never set because only a failed final pick counts as a retry.
     - high
     - The band check allows the permitted map error plus one band of code rounding, its restarts count as retries, and the model's cold starts require that lock holds after it is declared.
     - Not built yet. The rule stands in the sequencer's description and the case in the pending list.
   * - S2
     - The transistor loop runs only at N2 = 16 with the FD idle, so a reversed divq order or a wrong modulus decode passes every row.
     - high
     - n holds N2 - 1, and divq_i leads divq_q by a quarter of their period. Every N2 runs on the transistor ILFD and tspc_div into the Verilated FD at every corner, checking the ratio and the FD sign.
     - The encoding and the order are built into tspc_div and covered by its bench at tt (every N2 from 10 to 16, the divq order). The FD and the run into it come with hcg_fd (pending).
   * - S3
     - A band step during tracking moves the integrator by the band's width in fine codes, but nothing fixes that width over corners, so a 10 % width error leaves a 55 ps phase step and lock is lost.
     - medium
     - Each coarse step is built from a fixed number W of the fine bank's varactor units, and the logic uses W when it steps bands.
     - The coarse bank is built from W = 180 fine units for each step of the band code, and tb/dco_tt.sp measures one band step as 180.006 fine codes at tt. The band stepping and the model's drift case at every corner come with the logic and the model (pending).
