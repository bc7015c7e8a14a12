# Logic through the stock ORFS flow

`hcg_ctrl` (every file of `rtl/` but the co-simulation wrapper, default parameters) goes through the stock ORFS flow on asap7 from `flow/config.mk` and `flow/constraint.sdc`. The flow bench (`build/tb/flow`, `make flow-run RUN=<folder>` by hand, once in sign-off) runs ORFS's own Makefile with NUM_CORES = 4 in an empty work folder under its run folder, never in `$FLOW_HOME`, and reads the flow's own reports.

Four threads are used because sign-off runs the flow beside up to eight ngspice processes on eight cores. Detailed routing is the only stage that gains much from threads, and more of them would mostly add to the load on the shared cores. Two threads took 44 minutes beside a sign-off run, and four took 19 minutes at a machine load of 8 to 12. Sign-off stops the bench after 60 minutes, about three times the clean run, to leave room for a loaded machine.

## What the flow is given

Synthesis runs on the slow libraries (CORNER = WC). Repair and every timing report after synthesis use two corners, `slow` from the WC NLDM list (SS, 0.63 V, 100 C) and `fast` from the BC list (FF, 0.77 V, 25 C), with a hold margin and a setup margin of 20 ps. The SDC is in ps and fF. It sets the 5 % derate (early 0.95, late 1.05) on cells and nets, 50 ps of setup and 10 ps of hold uncertainty, and a BUFx2 driver on every input.

| ports | budget | reason |
|---|---|---|
| q[15:0], in1, in2, cmp_q | input delay 0 to 800 ps after ref rises | the samplers and the comparator launch on ref and decide in tens of ps at mV inputs. 800 ps covers a slow decision near metastability and the cmp_clk delay, and the logic captures them on the falling edge at 2000 ps |
| reg_write, reg_address, reg_write_data | input delay 0 to 1000 ps | the SoC bus launches on ref and reads reg_read_data, which is combinational from reg_address, in the same cycle, so a quarter of the period is left on each side |
| reg_read_data, locked, cal_fail, state | output delay 0 to 1000 ps | as the bus inputs |
| divq_i, divq_q | max delay 300 ps, no hold check | asynchronous to ref, each feeds only the first flop of its synchroniser. The bound keeps the two phases together at the samplers |
| rst_n | max delay 500 ps, no removal check | it reaches only the two flops of the reset synchroniser, whose release is retimed to ref |
| fine, band, ilfd_code, n, sync, dco_en | settled 500 ps after ref rises (output delay 3500 ps) | the switches of the DCO, ILFD and divider must see a new code early in the cycle to keep the loop's one cycle of latency |
| dcc_code, det_rst, det_chop | settled 500 ps after ref falls (output delay 1500 ps against the next rising edge) | the detector has the rest of the low phase to settle before the comparator clocks |
| cmp_clk | within 300 ps of ref (max delay from ref_clk), enable timed to the next rising edge | ref gated by a flop that changes only while ref is low. The cmp_q budget allows for the delay |

The output loads are the input inverters of the blocks the codes drive, at 0.04 fF a fin (8.0 fF for 100 fins of each type in a gate-charge transient at tt), plus 2 fF of wire, twice the load of a net between blocks: 45 fF on band[4], 24 fF on band[3] and dco_en, 13, 7 and 5 fF on band[2:0], 5 fF on dcc_code and 4 fF elsewhere.

The floorplan is set by CORE_UTILIZATION = 40 %, a square core with a 2 um margin, and a placement density of 0.55. Synthesis gives about 9,300 cells (1,045 um2, 521 flops), and the core is then about 51 um on a side. Each repair works on the worst 5 % of the violating endpoints (TNS_END_PERCENT = 5) and always on the worst path. At the default of 100 % the run of attempt 2 spent 179 s in repair after CTS and 316 s after global routing on a path that no repair can mend. A smaller share can leave a miss, never a false pass.

Every repair_timing call of the flow (after the floorplan's resizing, after CTS and after global routing) is bounded to MAX_REPAIR_TIMING_ITER = 500 iterations. ORFS declares this variable in `variables.yaml` but no stock script passes it on, so `flow/repair_iterations.tcl`, sourced as the PRE hook of the floorplan, CTS and global routing, wraps repair_timing and adds `-max_iterations`. repair_design has no iteration bound in this OpenROAD, and the routers keep their own limits. The clean run (below) used 3 iterations in the floorplan, none for setup and about 125 for hold after CTS, and 5 after global routing, so the bound does not act on it. The fault run's floorplan repair ended by itself after 469. A bound can leave a miss, never a false pass, because the figures come from the reports written after the repairs.

The cells are the SLVT library (ASAP7_USE_VT = SLVT), chosen because no RVT run comes near the half-cycle path of the PI filter (attempts below).

## Bench figures

The bench runs the flow in two parts. The first is ORFS's `floorplan` target, which ends after the floorplan's repair. The bench then reads the worst setup slack after that repair from the floorplan's metrics (`floorplan__timing__setup__ws`), checked against the worst slack line and the worst path of the floorplan's report. Below -500 ps the bench stops there. It prints that slack as `setup_slack_ps` and as `floorplan_slack_ps`, with a comment line that names the stop and its reason, prints no `hold_slack_ps` and no `violations`, and exits normally. The setup row then fails on a measured figure, and the hold and routing rows have none. Otherwise the second part, ORFS's default target in the same work folder, goes on from the floorplan's results to the end of the flow.

The threshold comes from measured runs. The clean design has +104.0 ps after the floorplan's repair and +95.6 ps at the end. In attempt 2 the stages after the floorplan moved the worst slack between +99 ps and -42 ps, and sizing, buffering and the VT swap recover only 0.1 to 0.2 ns on these paths. A slack below -500 ps is 2.5 times that recovery away from zero and 600 ps below the clean design. The slack before the floorplan's repair is not used: the clean design has -863 ps there, on a recovery check that one resized driver mends.

After a full run the bench prints `setup_slack_ps` and `hold_slack_ps` from the final report's metrics (the worst over both corners), checked against the worst paths of the final report, which also name their corner; `violations` from the detailed router's last iteration, checked against the count of records in its DRC report; `logic_power_mw`, the total of the final report's power table at the fast corner, and `logic_power_slow_mw` at the slow one. A missing report, section or line stops the bench with a message.

The power is OpenSTA's estimate with its default activity (0.1 at the inputs, propagated through the logic) at the 250 MHz of ref. It propagates toggle densities through the arithmetic with no glitch filtering and gives tens of mW, far above what the logic can draw, so it is an upper bound and not a datasheet figure. A figure from the logic bench's own activity would need a VCD of the logic.

## Attempts

The setup slack misses at the slow corner. Every run found the same cause. The half-cycle path of the PI filter runs from the falling-edge capture of the TDC (pi.q_fall) through the count of ones, the reading, the proportional and integral products, the integrator with its band step, the proportional path, the dither and the clamp into pi.fine, and also into pi.residue, pi.band and pi.acc. With SLVT cells it needs about 2.6 ns at the slow corner against the 1.95 ns that the falling edge leaves. With RVT cells the full-cycle path from fd.count through the frequency-mode correction (the count's square and the product with fd_gain) into the integrator and pi.fine needs 6.6 ns against 3.95 ns before placement, and the half-cycle path, slower than with SLVT cells, misses as well. Sizing, buffering, cloning and the VT swap of the stock repair recover only 0.1 to 0.2 ns. Both paths are single-cycle and half-cycle paths by design, so no exception applies, and the fix lies in the logic. The PI filter now decodes the reading before the falling-edge capture and sums the outcomes of the band step side by side, with the same behaviour in every cycle, and attempt 4 meets every row.

| attempt | change | result | time |
|---|---|---|---|
| 1 | RVT cells, CORE_UTILIZATION 50 %, placement density 0.65, repair on every violating endpoint | worst setup slack -2718 ps after synthesis (fd.count to pi.fine), -2561 ps after the floorplan's repair (167 violating endpoints). Stopped during global placement | 4 min wall to that point (synthesis 64 s, floorplan 117 s, of which 94 s in repair) |
| 1a | RVT cells with Booth multipliers in synthesis (SYNTH_ARGS = -booth), synthesis only | -2626 ps after synthesis, 9,919 cells. Not carried further | 72 s |
| 2 | SLVT cells, otherwise as attempt 1 | -847 ps after synthesis (pi.q_fall to pi.fine), -741 ps after the floorplan, -642 ps after global placement, -668 ps after CTS with hold +20.0 ps, -783 ps after global routing with hold +20.2 ps. The detailed router's first iteration left 2,033 violations in 7.5 min. Stopped during the router's second iteration to make room for the bench run | 32 min wall, about 50 core-minutes to that point |
| 3 | SLVT cells, CORE_UTILIZATION 40 %, placement density 0.55, repair on the worst 5 % of violating endpoints | setup -659.4 ps (slow corner, pi.q_fall[0] to pi.fine[6]), hold +18.3 ps (fast corner), 0 routing violations after five iterations of the detailed router (1,805, 199, 144, 4, 0). The lower density did not shorten routing | 2,725 s wall, 4,557 s user and 272 s system CPU (80 core-minutes), of which detailed routing 29 min wall and 54 core-minutes |
| 4 | as attempt 3, with the PI filter decoding the TDC before the falling edge and summing the band step's outcomes side by side (notes on the PI filter's half-cycle path) | setup +95.6 ps (slow corner, at the cmp_clk port; the worst path into the PI filter, fd.count to pi.band, +241 ps on the final netlist), hold +17.4 ps (fast corner), 0 routing violations | 2,638 s wall at a machine load of about 24 |
| 5 | as attempt 4, on 4 threads, in two parts, with every repair_timing call bounded to 500 iterations | the same figures as attempt 4 (setup +95.6 ps, hold +17.4 ps, 0 routing violations), +104.0 ps after the floorplan's repair | 1,119 s wall, 38.9 core-minutes at a machine load of 8 to 12 |

## Problems met

| symptom | cause | fix |
|---|---|---|
| the first bench run through `make run-bench CORNER=tt` stopped in synthesis with "read_liberty ... No filename given" | make passes its command-line variables down in MAKEFLAGS, so ORFS's own make saw CORNER=tt and looked for a list of tt libraries that does not exist | the bench drops MAKEFLAGS, MAKEOVERRIDES, MFLAGS and MAKELEVEL before it calls ORFS |
| the SDC failed to load in the flow once the cells were SLVT | the driving cell named the RVT buffer (BUFx2_ASAP7_75t_R), which the SLVT libraries do not hold | the SDC names BUFx2_ASAP7_75t_SL |
| the path into cmp_clk showed as unconstrained, and OpenSTA infers no clock-gating check on the NOR that gates ref with the armed flop | a gated clock leaving through a port has no capture register | a zero output delay times the armed flop's change to the next rising edge, and a max delay from ref_clk bounds the clock's own delay |
| the flow's power is tens of mW | OpenSTA's default activity propagated through the arithmetic with no glitch filtering | printed as the flow gives it and described above as an upper bound |

## Fault check

`tests/faults/sdc-units.patch` writes the period as 4 (ns) in the ps SDC. Run by hand to the end of the flow at commit 2fe43d2 it took 5,427 s and printed a setup slack of -3144 ps (runs below). With the two-part run the floorplan's repair finds 1,047 violating endpoints, ends by itself after 469 iterations at -3234.9 ps (slow corner), and the bench stops there after 122 s. The fault fails flow_setup at a cost of 2.3 core-minutes. ORFS's `floorplan` target run alone on the patched copy before the hook existed gave the same 469 iterations and -3234.9 ps, in a floorplan step of 53 s, so the bound does not act on the fault's floorplan either.

An earlier run of the fault, on the logic of attempt 3, reached the floorplan's repair with 1,061 violating endpoints and -3898 ps, and was stopped by hand 4 minutes later, before its printout.

## Runs

| run | figures | time |
|---|---|---|
| `make run-bench COMMAND=build/tb/flow CORNER=tt RUN=/tmp/hcg/flow/tt` (attempt 3) | setup_slack_ps = -659.411, hold_slack_ps = 18.3206, violations = 0, logic_power_mw = 74.6 (fast corner), logic_power_slow_mw = 56.6 | 2,725 s wall on 2 threads beside other runs |
| `make flow-run RUN=/tmp/hcg/pitiming/flow` (attempt 4, commit cd4bdd8) | setup_slack_ps = 95.6, hold_slack_ps = 17.4, violations = 0, logic_power_mw = 28.9 (fast corner), logic_power_slow_mw = 22.4 | 2,638 s wall on 2 threads beside a sign-off run |
| `make flow-run RUN=/tmp/hcg/lead/fault-sdc/run` on a copy of commit 2fe43d2 with tests/faults/sdc-units.patch applied | setup_slack_ps = -3144.46, hold_slack_ps = -115.288, violations = 0, so the fault fails flow_setup (and flow_hold) and the bench ends normally | 5,427 s wall on 2 threads at nice 5 beside a sign-off run |
| `make flow-run RUN=/tmp/hcg/flow/clean` (commit 586e231, two-part run, 4 threads, repair bounded) | floorplan_slack_ps = 104.026, setup_slack_ps = 95.5984 (slow corner), hold_slack_ps = 17.4169 (fast corner), violations = 0 (router iterations 2,030, 153, 112, 1, 0), logic_power_mw = 28.9, logic_power_slow_mw = 22.4 | 1,119 s wall, cpu_s = 2,333 (38.9 core-minutes) at a machine load of 8 to 12 |
| `make flow-run RUN=/tmp/hcg/flow/fault` on a copy of commit 586e231 (Makefile, mk/, flow/, rtl/, tb/, meas/, tests/) with tests/faults/sdc-units.patch applied and its own bench built | stopped after the floorplan, setup_slack_ps = floorplan_slack_ps = -3234.88 (slow corner), no hold_slack_ps or violations, exit code 0 | 122 s wall, cpu_s = 136 |
| `make flow-run RUN=/tmp/hcg/rtl/flow` (commit 1a22f57, the logic with `hcg_dtc`, 4 threads) | floorplan_slack_ps = 68.2538, setup_slack_ps = 82.6106 (slow corner), hold_slack_ps = 17.4877 (fast corner), violations = 0, logic_power_mw = 22.3, logic_power_slow_mw = 17.6; 13,029 cells at synthesis | 1,560 s wall, cpu_s = 2,969 (49.5 core-minutes) beside the logic bench and the make targets on one more core |
| `make flow-run RUN=/tmp/hcg/rtl2/flow` (commit a7be239, the products of r on one shared serial multiplier, 4 threads) | floorplan_slack_ps = 142.081, setup_slack_ps = 67.9868 (slow corner, pi.band[4] to the band[4] port), hold_slack_ps = 18.1633 (fast corner, fd.i_sync[1] to fd.difference_last[1]), violations = 0 (router iterations 2,634, 288, 172, 4, 0), logic_power_mw = 10.9, logic_power_slow_mw = 8.88; 12,303 cells at synthesis | 1,430 s wall, cpu_s = 2,981 (49.7 core-minutes) at a machine load of 11 to 14, beside the logic bench on one more core |

Attempts 1 to 3 synthesised `hcg_pi` as it stood before the PI filter decoded the TDC reading ahead of the falling edge (commit 1f711e0).

Stage times of the attempt 3 run, wall and user CPU: synthesis 80 s and 79 s, floorplan 46 s, placement 193 s and 221 s, CTS 153 s and 246 s, global routing 338 s and 581 s (156 s of it pin access, 100 s repair), detailed routing 1,745 s and 3,229 s, fill and final report 127 s.

Stage times of the clean run of commit 586e231, wall and user CPU: synthesis 39 s and 39 s, floorplan 25 s and 25 s, placement 155 s and 228 s (global placement 106 s and 175 s), CTS 27 s and 27 s, global routing 160 s and 296 s (102 s of it pin access, 8 s repair), detailed routing 627 s and 1,547 s, fill and final report 65 s and 64 s. Detailed routing is two thirds of the CPU time. The run's 38.9 core-minutes are about half of the 80 measured before on 2 threads beside other runs and the 66 on 8 threads on an idle machine, with the same slacks and a similar sequence of router iterations. The cause of the difference was not established, so the plan's 40 core-minutes are met by this one run with little room.

The logic with `hcg_dtc` (commit 1a22f57) has 13,029 cells at the flow's synthesis against 8,926 before, most of them in the three products of the subtraction (r (d + e), kp and ki times it). Its terms come from rising-edge state a cycle ahead, so the PI filter's half cycle still adds one term, and the run met setup with 82.6 ps at the slow corner (95.6 ps before). The 49.5 core-minutes are above the plan's 40 for the flow.

With the products of r on one shared serial multiplier (commit a7be239, notes on the DTC's logic size) the synthesis has 12,303 cells (1,467 um2, 936 flops) against 13,029 (1,485 um2, 789 flops). The run met every row, setup with 68.0 ps at the slow corner on the band[4] port's 500 ps budget and hold with 18.2 ps, but it took 49.7 core-minutes, no less than before: detailed routing alone took 760 s of wall time and 1,952 s of user CPU, placement 129 s and 210 s, and global routing 222 s and 322 s. The flow stays above the plan's 40 core-minutes.

Two earlier runs in the same folder were stopped by hand: one of the same logic at commit 62fc99c, in detailed routing, when the parallel form was tried, and one of the parallel shared multiplier (commit 133dded) after its synthesis gave 13,016 cells (1,520 um2, 876 flops).
