# Logic power from the routed netlist

The power of `hcg_ctrl` in lock is taken from the flow's routed netlist (`6_final.v`, `6_final.odb`, `6_final.spef`) with the activity of a gate-level simulation of that netlist. `make logic-power FLOW_RUN=<flow-run folder>` runs every step and prints the figures. It is not part of `all` or `make test`.

## Simulation

`tb/flow/power_tb.sv` instantiates `hcg_ctrl` by name and closes the loops around the behavioural model of the logic bench at tt: the DCO, the ILFD, the divider, the TDC with 1.5 ps of jitter (seed 1), the lock window and the chopped duty comparator. After reset the map offset (1) and N2 = 16 are written over the bus, and the cold start runs on the 8.0 GHz channel until the state is tracking with the lock flag. The duty-cycle search then runs and ends, and 100 cycles later the activity window opens. The bus stays idle at the status address.

The window holds 2,000 reference cycles (8.0 us). It opens and closes 10 ps before a rising edge of ref, so it contains exactly 2,000 periods, and the VCD holds only that span. Every cell pin of the netlist is dumped, and OpenSTA's `read_vcd` annotates all of them (35,950 pins, none left at the default activity). The testbench fails if the lock is lost or the band moves in the window.

The model reads the codes 600 ps after ref rises and launches q, in1 and in2 100 ps later. Every check and the port trace are taken 1,500 ps after the rising edge, where a timed netlist has settled.

Two simulations of the netlist are made.

| run | delays | read at |
|---|---|---|
| zero delay | none | slow, typical and fast libraries |
| timed | cell delays of the typical corner, from OpenSTA's SDF | typical libraries |

The kit holds Verilog models of the RVT cells only. The run copies them with the suffix `_R` renamed to `_SL` and their precision set to 1 ps. The netlist's ports must match those of the RTL, in the same testbench, cycle for cycle in both runs, because a zero-delay netlist can race in its clock tree and a timed one can miss a path. Both matched over the whole run.

The timed run keeps the cell delays only. Icarus does not read SDF conditions, so each conditional arc is kept as a plain arc, and Icarus applies one of its delays. The conditional delays of one arc differ by 23 % at the median and by up to 16 times (a half adder's B to SN). The wire delays and the timing checks are dropped. The run fails on any SDF message except the one Icarus prints for a flop whose name holds an escaped dot, which it then finds under its whole name (508 messages in the run below). The clock-to-output delays of such flops were read in the VCD on three of them, 33 to 61 ps.

## Corners

Each corner uses the SLVT NLDM libraries of the platform at the libraries' own supply and temperature, and the flow's final extraction for the parasitics.

| corner | libraries | supply | temperature |
|---|---|---|---|
| slow | SS | 0.63 V | 100 C |
| typical | TT | 0.70 V | 25 C |
| fast | FF | 0.77 V | 0 C |

## Results

The run is `make logic-power FLOW_RUN=/tmp/hcg/pitiming/flow POWER_RUN=/tmp/hcg/power/pi`, on the flow run of the current PI filter (10,036 cells at synthesis, setup, hold and routing met). The lock came 1,574 cycles after the N2 write and the duty-cycle search ended 11 cycles later. In the window the fine code moved between 190 and 191 at band 24, ILFD code 10 and DCC code 18. Power is in mW.

| corner | activity | group | internal | switching | leakage | total |
|---|---|---|---|---|---|---|
| slow | zero delay | sequential | 0.1736 | 0.0011 | 0.0892 | 0.2639 |
| | | combinational | 0.0178 | 0.0128 | 0.6872 | 0.7179 |
| | | clock | 0.1650 | 0.0565 | 0.0184 | 0.2400 |
| | | total | 0.3565 | 0.0704 | 0.7949 | 1.2218 |
| typical | zero delay | sequential | 0.1885 | 0.0013 | 0.0145 | 0.2042 |
| | | combinational | 0.0158 | 0.0160 | 0.1119 | 0.1437 |
| | | clock | 0.1559 | 0.0698 | 0.0031 | 0.2288 |
| | | total | 0.3602 | 0.0871 | 0.1295 | 0.5767 |
| typical | timed | sequential | 0.1891 | 0.0013 | 0.0145 | 0.2049 |
| | | combinational | 0.0199 | 0.0180 | 0.1119 | 0.1499 |
| | | clock | 0.1559 | 0.0698 | 0.0031 | 0.2288 |
| | | total | 0.3649 | 0.0891 | 0.1295 | 0.5835 |
| fast | zero delay | sequential | 0.2429 | 0.0016 | 0.0092 | 0.2538 |
| | | combinational | 0.0217 | 0.0201 | 0.0714 | 0.1132 |
| | | clock | 0.2229 | 0.0851 | 0.0020 | 0.3099 |
| | | total | 0.4875 | 0.1068 | 0.0825 | 0.6769 |

| corner | dynamic | leakage | total |
|---|---|---|---|
| slow, zero delay | 0.427 | 0.795 | 1.222 |
| typical, zero delay | 0.447 | 0.130 | 0.577 |
| typical, timed | 0.454 | 0.130 | 0.584 |
| fast, zero delay | 0.594 | 0.083 | 0.677 |

The logic draws 0.58 mW at typical in lock on the 8.0 GHz channel, within the plan's 0.6 mW for the logic. The clock tree (0.23 mW) and the flops (0.20 mW) make up three quarters of it. The flops' power is internal power with almost no switching at their outputs (0.0013 mW), so it is mostly their clock pins' own. The arithmetic is almost still in lock. Its glitches raise the combinational dynamic power from 0.032 to 0.038 mW at typical (the timed run against the zero-delay run), 1.2 % of the total. At the slow corner the SLVT cells leak 0.79 mW at 100 C, which is two thirds of the 1.22 mW there.

The flow's final report on the same netlist gives 22.4 mW at the slow corner and 28.9 mW at the fast one with OpenSTA's default activity (0.1 at every input, propagated through the arithmetic), and the run before the PI filter's restructuring gave 56.6 and 74.6 mW. The current ones are 18 times (slow) and 43 times (fast) the simulated figures and are upper bounds only. The clock groups agree to the three digits of the flow's report, because the clock's activity is the same in both.

A window twice as long (`POWER_CYCLES=4000`, run folder `/tmp/hcg/power/pi4000`) gave 0.5830 mW timed and 0.5765 mW with zero delay at typical, 1.2221 mW slow and 0.6764 mW fast, all within 0.1 % of the 2,000-cycle window. The fine code again moved only between 190 and 191.

The activity comes from the model at tt and is applied to the libraries of every corner. The cold start, the other channels and bus traffic were not simulated.

## Runs

Times are wall times on one core of a machine shared with a sign-off run.

| step | time |
|---|---|
| copies of the flow results and the cell models | 0 s |
| build of the RTL, zero-delay and timed testbenches | 8 s |
| RTL simulation | 1 s |
| zero-delay netlist simulation (3,695 reference cycles, VCD of 62 MB) | 39 s |
| power from the zero-delay run, three corners | 35 s |
| SDF of the typical corner and its rewrite | 24 s |
| timed netlist simulation (VCD of 69 MB) | 124 s |
| power from the timed run, typical corner | 33 s |
| whole target | 264 s |
| whole target again from the committed files (`/tmp/hcg/power/pi-final`), same figures to the last digit | 295 s |
| whole target with a 4,000-cycle window (zero-delay run 58 s, timed run 184 s) | 343 s |

The target was developed on the flow run made before the PI filter's restructuring (`/tmp/hcg/flow/tt`, copied to `/tmp/hcg/power/old-make`). That netlist gave 0.571 mW at typical with zero delay, 0.578 mW timed, 1.191 mW slow and 0.668 mW fast.

## Problems met

| symptom | cause | fix |
|---|---|---|
| a 30 ps cell delay acted as 30 ns in a one-cell test of the annotation | Icarus reads SDF values in the time unit of the cell model (1 ns) and ignores the file's TIMESCALE | the rewrite divides every IOPATH value by 1000, and the cell copies get 1 ps precision in place of 10 ps |
| the timed run printed no SDF message, and the times of its VCD were those of the zero-delay run | OpenSTA writes `(min::max)` unless asked for the typical value, and Icarus picks the empty typical field, so nothing was annotated | the SDF is written with `-include_typ` |
| "Invalid/malformed COND" and nothing annotated | Icarus does not parse conditions such as `~B` and stops reading the file | conditional arcs are kept as plain arcs, and any SDF message other than the escaped-dot one stops the target |
| "Too many errors: syntax error" once the wire delays were dropped | the top cell was left with an empty DELAY block | the top cell, which holds only wire delays, is dropped |
| the timed netlist's trace differed from the RTL's from cycle 6, and it locked 7 cycles later | the model read the codes 1 ps after ref and the trace was taken at 3 ps, before the timed netlist's outputs had moved | the model reads the codes at 600 ps and the trace and checks are taken at 1,500 ps |
