# Logic power from the routed netlist

The power of `hcg_ctrl` in lock is taken from the flow's routed netlist (`6_final.v`, `6_final.odb`, `6_final.spef`) with the activity of a gate-level simulation of that netlist. `make logic-power FLOW_RUN=<flow-run folder>` runs every step through `build/tb/logic_power` (from `tb/flow/logic_power.cpp`) and prints the figures. It is not part of `make test`. The program starts Icarus, vvp and OpenROAD from argument lists and stops with a message when a tool, a flow result or a cell model is missing, a step exits non-zero, a simulation does not reach its last line, a netlist's ports differ from the RTL's, or a figure, an annotation count or an SDF delay does not read. Its readers of the SDF, OpenSTA's log and report and Icarus's log have a unit test on excerpts of the run below in `tests/cases/logic-power` (`make power-reports-test`, part of `make test`).

## Simulation

`tb/flow/power_tb.sv` instantiates `hcg_ctrl` by name and closes the loops around the behavioural model of the logic bench at tt: the DCO, the ILFD, the divider, the TDC with 1.5 ps of jitter (seed 1), the lock window and the chopped duty comparator. After reset the map offset (1) and N2 = 16 are written over the bus, and the cold start runs on the 8.0 GHz channel until the state is tracking with the lock flag. The duty-cycle search then runs and ends, and 100 cycles later the activity window opens. The bus stays idle at the status address.

The window holds 2,000 reference cycles (8.0 us). It opens and closes 10 ps before a rising edge of ref, so it contains exactly 2,000 periods, and the VCD holds only that span. Every cell pin of the netlist is dumped, and OpenSTA's `read_vcd` annotates all of them (32,369 pins in the run below, none left at the default activity). The testbench fails if the lock is lost or the band moves in the window.

The model reads the codes 600 ps after ref rises and launches q, in1 and in2 100 ps later. Every check and the port trace are taken 1,500 ps after the rising edge, where a timed netlist has settled.

Two simulations of the netlist are made.

| run | delays | read at |
|---|---|---|
| zero delay | none | slow, typical and fast libraries |
| timed | cell delays of the typical corner, from OpenSTA's SDF | typical libraries |

The kit holds Verilog models of the RVT cells only. The run copies them with the suffix `_R` renamed to `_SL` and their precision set to 1 ps. The netlist's ports must match those of the RTL, in the same testbench, cycle for cycle in both runs, because a zero-delay netlist can race in its clock tree and a timed one can miss a path. Both matched over the whole run.

The timed run keeps the cell delays only. Icarus does not read SDF conditions, so each conditional arc is kept as a plain arc, and Icarus applies one of its delays. The conditional delays of one arc differ by 23 % at the median and by up to 16 times (a half adder's B to SN). The wire delays and the timing checks are dropped. The run fails on any SDF message except the one Icarus prints for a flop whose name holds an escaped dot, which it then finds under its whole name (565 messages in the run below). The clock-to-output delays of such flops were read in the VCD on three of them, 33 to 61 ps.

## Corners

Each corner uses the SLVT NLDM libraries of the platform at the libraries' own supply and temperature, and the flow's final extraction for the parasitics.

| corner | libraries | supply | temperature |
|---|---|---|---|
| slow | SS | 0.63 V | 100 C |
| typical | TT | 0.70 V | 25 C |
| fast | FF | 0.77 V | 0 C |

## Results

The run is `make logic-power FLOW_RUN=/tmp/hcg/flowrun/d08a461 POWER_RUN=/tmp/hcg/scripts/power-new` (commit 1bf9fdf, whose RTL and testbench are those of commit ff7277a), on the routed netlist of the clean-clone sign-off run of commit d08a461 (the sequencer with shared arithmetic, 8,772 cells at synthesis, setup, hold and routing met). The lock came 1,574 cycles after the N2 write and the duty-cycle search ended 11 cycles later. In the window the fine code moved between 190 and 191 at band 24, ILFD code 10 and DCC code 18. Power is in mW.

| corner | activity | group | internal | switching | leakage | total |
|---|---|---|---|---|---|---|
| slow | zero delay | sequential | 0.1957 | 0.0013 | 0.1001 | 0.2971 |
| | | combinational | 0.0763 | 0.0549 | 0.5824 | 0.7136 |
| | | clock | 0.1902 | 0.0634 | 0.0209 | 0.2745 |
| | | total | 0.4622 | 0.1196 | 0.7035 | 1.2853 |
| typical | zero delay | sequential | 0.2124 | 0.0016 | 0.0163 | 0.2302 |
| | | combinational | 0.0665 | 0.0684 | 0.0944 | 0.2293 |
| | | clock | 0.1792 | 0.0783 | 0.0035 | 0.2610 |
| | | total | 0.4581 | 0.1483 | 0.1142 | 0.7205 |
| typical | timed | sequential | 0.2149 | 0.0016 | 0.0163 | 0.2328 |
| | | combinational | 0.1116 | 0.1040 | 0.0944 | 0.3100 |
| | | clock | 0.1792 | 0.0783 | 0.0035 | 0.2610 |
| | | total | 0.5057 | 0.1838 | 0.1141 | 0.8037 |
| fast | zero delay | sequential | 0.2736 | 0.0020 | 0.0104 | 0.2859 |
| | | combinational | 0.0903 | 0.0859 | 0.0601 | 0.2362 |
| | | clock | 0.2550 | 0.0950 | 0.0022 | 0.3522 |
| | | total | 0.6188 | 0.1828 | 0.0727 | 0.8743 |

| corner | dynamic | leakage | total |
|---|---|---|---|
| slow, zero delay | 0.582 | 0.704 | 1.285 |
| typical, zero delay | 0.606 | 0.114 | 0.721 |
| typical, timed | 0.690 | 0.114 | 0.804 |
| fast, zero delay | 0.802 | 0.073 | 0.874 |

The logic draws 0.80 mW at typical in lock on the 8.0 GHz channel (timed run), 1.29 mW at the slow corner and 0.87 mW at the fast one (zero-delay activity), above the plan's 0.6 mW for the logic. The clock tree (0.26 mW) and the flops (0.23 mW) make up 0.49 mW of it. The flops' power is internal power with almost no switching at their outputs (0.0016 mW), so it is mostly their clock pins' own. The combinational dynamic power is 0.135 mW with zero delay and 0.216 mW timed, so glitches add 0.081 mW, 10 % of the typical total. The slow and fast figures use the zero-delay activity and leave those glitches out. At the slow corner the SLVT cells leak 0.70 mW at 100 C, more than half of the 1.29 mW there.

The logic with the retry that keeps the search (8,926 cells at synthesis), on the routed netlist of the flow bench in the clean-clone sign-off run of commit 08bd2a6, gave 0.851 mW timed and 0.717 mW with zero delay at typical, 1.287 mW slow and 0.869 mW fast (`make logic-power`, run folder `/tmp/hcg/lead/power`, 164 s). The added 0.05 mW timed at typical is in the combinational logic (0.358 mW against about 0.31 mW, leakage included).

The logic before the sequencer's shared arithmetic (the flow run of commit cd4bdd8 in `/tmp/hcg/pitiming/flow`, 10,036 cells at synthesis) drew 0.584 mW timed and 0.577 mW with zero delay at typical, 1.222 mW slow and 0.677 mW fast, with the same lock cycle, codes and window. Against it the combinational dynamic power at typical went from 0.032 to 0.135 mW with zero delay and from 0.038 to 0.216 mW timed, the flops from 0.204 to 0.230 mW and the clock tree from 0.229 to 0.261 mW, while leakage fell from 0.130 to 0.114 mW. Which nets of the shared squarer and multiplier carry the added activity was not traced.

The flow's final report on the same netlist gives 7.69 mW at the slow corner and 9.59 mW at the fast one with OpenSTA's default activity (0.1 at every input, propagated through the arithmetic). These are 6 times (slow) and 11 times (fast) the simulated figures and are upper bounds only.

The activity comes from the model at tt and is applied to the libraries of every corner. The cold start, the other channels and bus traffic were not simulated.

Until commit ff7277a the target ran the shell script `tb/flow/logic_power.sh` with the awk filter `tb/flow/sdf_icarus.awk` for the SDF. The script on commit ff7277a (run folder `/tmp/hcg/scripts/power-old`) and the program (`/tmp/hcg/scripts/power-new`) printed the same figures from the same netlist. Their rewritten SDF, port traces, annotation reports, power reports, cell model copies and Icarus logs are byte for byte the same, and so are their VCDs after the date line.

## Runs

Times are wall times on a machine shared with other runs (load 6 to 9 on 8 cores).

| step | script (`power-old`) | program (`power-new`) |
|---|---|---|
| copies of the flow results and the cell models | 0 s | 0 s |
| build of the RTL, zero-delay and timed testbenches | 6 s | 4 s |
| RTL simulation | 0 s | 0 s |
| zero-delay netlist simulation (3,695 reference cycles, VCD of 87 MB) | 72 s | 29 s |
| power from the zero-delay run, three corners | 18 s | 17 s |
| SDF of the typical corner and its rewrite | 9 s | 11 s |
| timed netlist simulation (VCD of 110 MB) | 62 s | 108 s |
| power from the timed run, typical corner | 12 s | 15 s |
| whole target | 179 s, 143 s CPU | 188 s, 164 s CPU |

The step times move with the machine's load, not with the runner: the simulations and OpenROAD take all but a second of each target.

Earlier runs, on the flow run of commit cd4bdd8 before the sequencer's shared arithmetic: the whole target took 264 s, and 295 s again from the committed files (`/tmp/hcg/power/pi-final`) with the same figures to the last digit. A window twice as long (`POWER_CYCLES=4000`, `/tmp/hcg/power/pi4000`) gave 0.5830 mW timed and 0.5765 mW with zero delay at typical, 1.2221 mW slow and 0.6764 mW fast, all within 0.1 % of the 2,000-cycle window, in 343 s. The target was developed on the flow run made before the PI filter's restructuring (`/tmp/hcg/flow/tt`, copied to `/tmp/hcg/power/old-make`). That netlist gave 0.571 mW at typical with zero delay, 0.578 mW timed, 1.191 mW slow and 0.668 mW fast.

## Problems met

| symptom | cause | fix |
|---|---|---|
| a 30 ps cell delay acted as 30 ns in a one-cell test of the annotation | Icarus reads SDF values in the time unit of the cell model (1 ns) and ignores the file's TIMESCALE | the rewrite divides every IOPATH value by 1000, and the cell copies get 1 ps precision in place of 10 ps |
| the timed run printed no SDF message, and the times of its VCD were those of the zero-delay run | OpenSTA writes `(min::max)` unless asked for the typical value, and Icarus picks the empty typical field, so nothing was annotated | the SDF is written with `-include_typ` |
| "Invalid/malformed COND" and nothing annotated | Icarus does not parse conditions such as `~B` and stops reading the file | conditional arcs are kept as plain arcs, and any SDF message other than the escaped-dot one stops the target |
| "Too many errors: syntax error" once the wire delays were dropped | the top cell was left with an empty DELAY block | the top cell, which holds only wire delays, is dropped |
| the timed netlist's trace differed from the RTL's from cycle 6, and it locked 7 cycles later | the model read the codes 1 ps after ref and the trace was taken at 3 ps, before the timed netlist's outputs had moved | the model reads the codes at 600 ps and the trace and checks are taken at 1,500 ps |

## With the DTC dither

The logic with `hcg_dtc` (13,029 cells at synthesis) draws about twice as much. The power testbench now delays the TDC's sample by the DTC's code times a 0.715 ps LSB (0.7 / 6.27 of its 6.4 ps tap), so that the dither the logic subtracts is in the reading. On the routed netlist of `make flow-run RUN=/tmp/hcg/rtl/flow` (commit 1a22f57), `make logic-power FLOW_RUN=/tmp/hcg/rtl/flow POWER_RUN=/tmp/hcg/rtl/power` locked after 1,591 cycles, held the lock over the 2,000-cycle window, and gave:

| corner | activity | total (mW) | before (mW) |
|---|---|---|---|
| typical | timed | 1.691 | 0.851 |
| typical | zero delay | 1.313 | 0.717 |
| slow | zero delay | 2.021 | 1.287 |
| fast | zero delay | 1.636 | 0.869 |

The timed typical run puts 0.974 mW in the combinational logic (0.358 mW before) and 0.369 mW in the flops (about 0.23 mW before). The dither changes every cycle, so the three products of the subtraction (r (d + e), and kp and ki times it) switch in every cycle, and their glitches are the largest part of the rise, 0.36 mW between the timed and the zero-delay run against 0.13 mW before. Forming kp r and ki r once per change of r and multiplying them by the 5-bit d by shifts and adds would keep the wide products still. The run took 331 s of CPU.

## With the shared multiplier

The products of r were then moved onto one shared serial multiplier, so that only the products with the 5-bit dither switch in every cycle (notes on the DTC's logic size), and the power testbench's DTC took the measured LSB, 0.507 / 6.27 of its 6.4 ps tap (0.5175 ps), with the dither of 13 codes. `make logic-power FLOW_RUN=/tmp/hcg/rtl2/flow POWER_RUN=/tmp/hcg/rtl2/power` on the routed netlist of commit a7be239 (12,303 cells at synthesis) locked after 1,597 cycles, held the lock over the 2,000-cycle window, and gave:

| corner | activity | sequential | combinational | clock | total (mW) | three products (mW) |
|---|---|---|---|---|---|---|
| typical | timed | 0.434 | 1.001 | 0.404 | 1.839 | 1.691 |
| typical | zero delay | 0.419 | 0.587 | 0.404 | 1.410 | 1.313 |
| slow | zero delay | 0.525 | 1.175 | 0.419 | 2.119 | 2.021 |
| fast | zero delay | 0.526 | 0.697 | 0.551 | 1.773 | 1.636 |

The power rose by 0.15 mW at typical instead of falling. The flops and the clock tree draw 0.84 mW against about 0.72 mW, because the shared multiplier holds 161 flops that are clocked in every cycle, and the combinational logic draws about as much as before (1.00 mW against 0.97 mW timed), because the multiplier's 30-bit sum and its operands move in every cycle as well and the products with d still glitch. The two runs differ in the DTC's LSB and the dither's span as well as in the logic, so the comparison is of the two designs as built, not of the products alone. The aim of 0.85 mW plus the LFSR and the update is not met. The run took 322 s of CPU (326 s of wall time), of which the timed simulation took 182 s.
