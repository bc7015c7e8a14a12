# PI filter half-cycle path

The PI filter (`hcg_pi`) captures the TDC on the falling edge of ref and registers its codes on the next rising edge, as the architecture sets out in Interfaces and clocking. In the first version the falling-edge flops held q itself (`q_fall`), and the half cycle after the edge held the whole computation: the count of ones, the reading, the gear decision, both products, the integrator with its band step and clamp, the proportional path, the dither and the clamp of fine. With SLVT cells this needs about 2.8 ns at the flow's slow corner (run 0 below) against the 1.95 ns left.

## Design

The work is moved, and the cycle behaviour is kept exactly.

- The decode runs before the falling edge. q arrives within 800 ps of ref rising, and the count of ones, the reading, its sign (`ahead`) and a one-hot magnitude (`pick`, 0 to 8) are computed from q alone and captured at the falling edge. The `reading` port is one of those flops, so it keeps its value and its timing. The reset state reads zero, as the set point pattern 16'h00ff does.
- The gain tables hold the nine multiples of ki, kp and ki + kp by the magnitude. They depend only on rising-edge state (run, kp, ki, gear_enable and clip_run), so they settle during the first half. The entry for a clipped reading takes the gains raised by 2^GEAR_SHIFT when the gear is ready.
- After the falling edge, the magnitude picks one entry of each table. A reading above zero subtracts, so the entry is inverted and the carry enters the sum.
- The five outcomes of the integrator (no step, one band up, one band down, and the two clamps) are summed side by side, each with its proportional term and dither, and the comparisons of the plain sum select one. The clamp of fine reads the sign and the upper bits of the selected sum.

The only logic that crosses a register is the decode, and it depends on q alone. Everything else is the same function as before, computed in another order. The design is therefore exact for any input sequence, including inputs that change in the second half of the cycle, and the registers acc, band, residue, fine and clip_run hold the same values every cycle.

## Equivalence test

`make pi-lockstep` (part of `make test`) runs the previous hcg_pi, kept as `tests/cases/pi-timing/hcg_pi_reference.sv`, and the current one side by side in Verilator for 1,000,000 cycles from a fixed-seed xorshift sequence. The inputs are drawn in 1,000 segments of 1,000 cycles, each with its own ranges of kp and ki (up to 4095), of adjustments (up to the full 16-bit range) and its own shares of clipped, random and bubbled q patterns. q is set anywhere in the first half and moves again after the falling edge in 30 % of the cycles. run, gear_enable, load, adjust and the gains change after the rising edge, and asynchronous resets are applied. Every port and the registers acc, residue and clip_run are compared at six points of every cycle, and once more when q moves after the falling edge.

The filter later gained the cancel inputs kp_cancel and ki_cancel for the subtracted DTC dither, which the reference does not have. The test holds them at zero, so it still compares the filter as it was, and the PI testbench covers the cancel inputs. At commit 53985e3 it gave 1030 passed, 0 failed in 4.5 s of CPU.

Each segment is one check, and 30 more checks confirm that the sequence reached every reading from -8 to +8, the gear, band steps in both directions, both saturations, both clamps of fine, loads, adjustments, resets and gain changes.

| run | result |
|---|---|
| committed design, 1,000,000 cycles | 1030 passed, 0 failed, 0 mismatches (183,215 cycles in gear, 144,407 band steps up, 140,706 down, 997 resets), 9 s |
| design with its gear readiness raised by one cycle, 100,000 cycles | 30 passed, 100 failed (247,195 mismatches) |
| design with the dither left out of the upper clamp, 100,000 cycles | 37 passed, 93 failed (76,615 mismatches) |

The last two rows are edited copies of design 1 (below), run once by hand to show that the test detects a fault. They are not part of the project. `make test` passed with 2205 checks and none failed, which includes the logic bench (582), the reset test (4) and the co-simulation smoke deck (9). Icarus runs the same testbench at about 2,800 cycles a second, so a million cycles take 6 minutes there. The test therefore uses Verilator.

## Timing runs

Each synthesis run is ORFS synthesis of `hcg_ctrl` with the flow's configuration, timed by OpenSTA with the slow corner's libraries (SLVT, SS, 0.63 V, 100 C) and the flow's SDC, with ideal clocks and no wires. The asynchronous reset net from `rst_sync[1]` to about 520 flops is unbuffered at that stage and shows -860 to -920 ps in every run. The floorplan's repair clears it, so it is left out of the table.

| run | logic | cells, area | half cycle into pi | q to the falling-edge flops | full cycle into pi | synthesis time |
|---|---|---|---|---|---|---|
| 0 | previous hcg_pi | 9,275, 1,044 um2 | -848.5 ps (q_fall[1] to fine[3]) | +1128.7 ps | -61.6 ps (fd.count[0] to fine) | 56 s |
| 1 | 17-entry signed tables | 11,896, 1,331 um2 | +626.2 ps (pick[15] to band[3]) | +641.1 ps | +518.1 ps (fd.count[1] to band) | 102 s |
| 2 | 9-entry magnitude tables, committed | 10,036, 1,133 um2 | +709.1 ps (ahead to fine[0]) | +545.0 ps | +586.6 ps (fd.count[1] to band) | 80 s |

The full-cycle path into the PI filter starts at the frequency detector's count and passes through the frequency-mode correction in the sequencer. It missed by 62 ps at synthesis before and now has more margin, because the adjustment enters the side-by-side sums directly.

A whole flow run of design 1 reached a worst setup slack of +87.4 ps after the floorplan's repair, at the cmp_clk port, with every path into the PI filter clear. It was stopped during global placement in favour of design 2.

A whole flow run of design 2 (`make flow-run`, NUM_CORES = 2) gave the following at the slow corner, from the flow's own logs and reports.

| stage | worst setup slack | note |
|---|---|---|
| floorplan, after repair | +104.0 ps at cmp_clk | no path into the PI filter among the violating endpoints |
| CTS, after repair | +75.7 ps | no setup violation, 120 hold violations repaired with 301 buffers |
| global routing, after repair | +27.8 ps, fd.count[1] to pi.band[4] | -16.8 ps against the 20 ps margin before repair, mended with 7 buffers |

The worst path after global routing is the full-cycle path from the frequency detector's count, which runs through the sequencer's frequency-mode correction before it reaches the PI filter's sums. The half-cycle paths are timed on the final netlist below.

The detailed router's first iteration left 2,030 violations and its later iterations cleared them. The bench printed the following, and the run took 2,638 s of wall time on a machine loaded to about 24 runnable processes on 8 cores.

| figure | value | where |
|---|---|---|
| setup_slack_ps | +95.6 | slow corner, ref_clk to the cmp_clk port |
| hold_slack_ps | +17.4 | fast corner, seq.quotient[3] to seq.quotient[4] |
| violations | 0 | detailed router |

OpenSTA on the final netlist with its SPEF and the flow's written SDC (derate included) at the slow corner gives +554.0 ps on the half-cycle path (pi.pick[5] to pi.band), +574.2 ps from q to the falling-edge flops and +241.3 ps on the full-cycle path from fd.count[1] to pi.band.

## Problems met

| symptom | cause | fix |
|---|---|---|
| the half-cycle path needed about 2.8 ns against 1.95 ns | the decode, the products and three adders in a row after the falling edge | the decode before the edge, tables from rising-edge state, the outcomes of the band step summed side by side |
| the first version added 2,600 cells | 17 signed entries in each of three tables, each with its own negation | nine magnitudes a table, the sign as an inverted pick and a carry |
| a million cycles took 6 minutes in Icarus | event-driven simulation of the wide combinational tables | the lockstep test runs in Verilator, 9 s |
