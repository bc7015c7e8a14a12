# henclockgen

henclockgen is the clock generator of the SoC: an all-digital PLL on ASAP7 FinFETs at 0.7 V that drives the clock spine at 5.0 to 8.0 GHz from a 250 MHz reference. A single-ended three-stage ring DCO with a 5-bit coarse bank and an 8-bit fine bank of equal MOS varactor units feeds a ring-type injection-locked divide-by-2 and a TSPC divide-by-10 to 16. A 16-tap TDC compares the divided clock with the reference, and a PI filter with a sigma-delta dither of the fine code closes the loop at 5 MHz. A SAR search, driven by a digital quadricorrelator frequency detector, centres the injection-locked divider on the channel, and a switched-edge duty-cycle corrector with an integrating detector and a StrongARM comparator trims the spine's duty cycle. Circuits are hand-written SPICE for ngspice, the logic is SystemVerilog, and the loop bench, the measurements and the model are C++17.

```
ref_in -> refbuf -> ref ------------------------------+-------------------+
                                                      |                   |
        +-> dco --+-> dcc -> outbuf -+-> spine        v                   v
        |   ^     |                  +-> duty_det -> strongarm ->  +------------+
        |   |     v                                                |            |
        |   |   ilfd (/2) -> tspc_div (/N2) -> div -> tdc -------->|  hcg_ctrl  |
        |   |     ^            |  divq_i/q ----------------------->|  (logic,   |
        |   |     |            |                 ld_window ------->|  ref clock)|
        |   +-----+------------+--- band, fine, ilfd code, N2, sync, dcc code -+
```

## Results

Every figure is from the schematic (no block is drawn on ASAP7) or from the loop model, as its row says. The benches run at tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives 1.2) and ff (0.735 V, -40 C, passives 0.8) with the wire loads of the specification. The figures below come from the clean-clone run of `.ci/run` at commit 7a04479 (`signoff run`, 8 cores), except the flow's, which come from a run by hand. The datasheet (`doc/datasheet.rst`) holds the same run's table, written by `make datasheet-results`. Rows not yet met or not yet built stand in `signoff/pending`.

| row | limit | tt | ss | ff | run, source |
|---|---|---|---|---|---|
| dco_low | at most 5.0 GHz | 4.125 | 3.552 | 4.465 | dco bench in the clean-clone `.ci/run` at commit 7a04479 (signoff run), schematic |
| dco_high | at least 8.0 GHz | 11.27 | 8.685 | 14.26 | as dco_low |
| dco_overlap | at least 15 % | 42.5 | 42.6 | 42.8 | as dco_low |
| divider_margin | at least 3 % | 29.5 | 28.2 | 29.4 | ilfd bench in the same run, schematic |
| duty_low, duty_high | 47.5 % to 52.5 % | 50.01 to 50.60 | 50.05 to 50.96 | 49.47 to 50.05 | dcc bench in the same run, 8 mismatch samples, schematic |
| jitter | at most 5.0 ps rms | 1.74 | 2.20 | 1.44 | model bench in the same run, loop model on blocks measured at the corner (an estimate from the impulse sensitivity function and .noise) |
| bandwidth_low, bandwidth_high | 3.5 to 6.5 MHz | 5.27 | 4.10 | 6.29 | as jitter, model |
| peaking | at most 2 dB | 1.14 | 1.25 | 0.88 | as jitter, model |
| lock_time | at most 30 us | 17.7 | 19.9 | 18.8 | as jitter, 1,120 cold starts a corner, model |
| lock_settle | at least 1 | 1 (flag at cycle 36, held 36) | 1 (cycle 34, held 38) | 1 (cycle 36, held 36) | loop bench in the same run, settling run (behavioural DCO and dividers, transistor refbuf, tdc and ld_window) |
| lock_tran | at least 1 | 1 (-30.0 to -12.0 ps) | 1 (-30.0 to -10.8 ps) | 1 (-30.0 to +10.0 ps) | as lock_settle, ten reference cycles of the whole transistor deck |
| ref_spur | at most -32 dBc | -55.6 | -59.8 | -58.2 | as lock_settle, transistor run |
| power | at most 40 mW at tt | 4.15 mW analog, 0.58 mW logic | | | analog: as lock_settle, transistor run; logic: `make logic-power` on the routed netlist of commit cd4bdd8 with the activity of its gate-level simulation in lock (notes on the logic's power) |
| model_agreement | at most 20 % | 5.31 | 7.57 | 5.50 | as lock_settle, model against the transistor run on the 30 ps step |
| logic_bench | 0 failures | 0 of 582 checks | | | logic bench (Icarus, no corner) in the same run |
| logic_reset | 0 unknowns | 0 | | | as logic_bench |
| flow_setup, flow_hold, flow_route | no negative slack, no violation | +95.6 ps setup (slow corner), +17.4 ps hold (fast corner), 0 violations | | | the OpenROAD flow of the logic by hand (`make flow-run`, commit cd4bdd8, 2,638 s); not yet in the sign-off run for its cost, so the rows stand in the pending list |
| dco_low_wire2 | at most 5.0 GHz | 4.123 | 3.551 | 4.464 | as dco_low, band table with every wire load doubled in the same run |
| dco_high_wire2 | at least 8.0 GHz | 11.26 | 8.679 | 14.26 | as dco_low_wire2 |
| dco_overlap_wire2 | at least 15 % | 42.8 | 42.6 | 42.9 | as dco_low_wire2 |
| divider_margin_wire2 | at least 3 % | 29.6 | 25.7 | 29.2 | as divider_margin, free-running frequencies and lock ranges at wire = 2 in the same run |
| duty_low_wire2, duty_high_wire2 | 47.5 % to 52.5 % | 50.01 to 50.63 | 50.18 to 50.93 | 49.49 to 49.98 | as duty_low, the search at wire = 2 beside the one at wire = 1 in the same run |

At ff the ten-cycle transistor run overshoots from -30.0 to +10.0 ps because its DCO runs 5.5 MHz above the fine table: the whole deck needs a 1 ps step there, and the simulated ring runs about 0.07 % faster at 1 ps than at the 2 ps of the table. The loop bench now scales the model's fine table to the transistor run's own DCO while the preset is held, and the model then follows the run within 1.7 ps (notes on the loop's model agreement). The loop bench runs the logic's own reset values (KP_AT_16 179, KI_AT_16 4). The model's rows use the same values, which were found with the model at tt for 5 MHz and a damping of 1.1 and are held at every corner. The R1 relock (0.5 % off at half a period) locks within its 512 cycles through the phase path's gear shift, which raises both gains eight times while the TDC reading stays clipped before lock (Loop logic, Gear shift).

Other figures of the block benches, from the same clean-clone run of commit 7a04479 (schematic):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| band step W (fine codes) | 180.04 | 179.95 | 180.05 | dco |
| fine DNL (LSB) | 0.10 | 0.08 | 0.08 | dco |
| K_fine at 8.0 GHz (MHz a code) | 1.696 | 1.863 | 1.686 | dco |
| L(1 MHz) at 8.0 GHz (dBc/Hz, estimate) | -89.8 | -88.1 | -91.3 | dco |
| DCO power at 8.0 GHz (mW) | 3.46 | 2.24 | 5.44 | dco |
| ILFD margin at the SAR's code (%) | 29.0 | 28.7 | 29.4 | ilfd |
| ILFD map error (bands) | 0.90 | 0.99 | 0.74 | ilfd |
| TDC step, set point (ps) | 6.27, 29.6 | 8.02, 35.4 | 5.33, 27.1 | loop |
| loop gain against tt | 1 | 0.855 | 1.17 | loop |

At tt the jitter of 1.74 ps splits, on the linear loop fitted to the model's step response, into DCO thermal 0.41, DCO flicker 0.30, fine-code quantisation 0.23, TDC quantisation 0.45, reference 0.05, and dividers with TDC 0.01 ps rms, and a run of the model with no random source gives 1.51 ps, so the deterministic jitter of the logic's quantisation sets most of it (notes on the loop model). The whole model bench at tt with new block measurements gave the same rows within 0.03 (bw_mhz 5.32, peaking_db 0.94, jitter_ps 1.70, lock_us 20.8).

## Wire loads and crossings

ASAP7 draws no analog block, so the layout step is stood in for by doubling every wire load (wire = 2). The dco, ilfd and dcc benches run their wire = 2 decks beside their wire = 1 decks and print both, and `make wire-table` reruns the model and loop benches with WIRE=2 at tt, ss and ff and writes the wire-load table (`doc/wire-table.md`), every row at both scales with the margin left, worst corner first. Its wire = 1 column is a sign-off run of the same design. The doubled spine wire made the outbuf multiply the DCC's duty error by 2.0 at ss and one mismatch sample missed duty_low, so the DCC is four times larger and the outbuf's last stage 80 and 120 fins (notes on the wire = 2 miss). With every wire load doubled the loop model's bandwidth falls by 7 to 10 % (4.76 MHz at tt and 3.83 MHz at ss against 3.5), because the TDC's taps slow down, and the transistor loop locks at every corner (settling run and ten-cycle transistor run). At ff the model bench at wire = 2 first stopped on the operating point of its DCO noise deck, where gmin stepping from the zero start failed. The deck now reaches every operating point by source stepping and checks that each ring node sits on its hold (notes on the DCO noise deck's operating point), and the bench at ff and wire = 2 gives 5.85 MHz, 0.92 dB of peaking, 1.48 ps of jitter and a lock in 17.5 us.

`make crossings` runs each block's bench once at four crossings of the corners (`doc/crossings.md`): ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, and the passives spread against the transistors (ss with rscale and cscale 0.8, ff with 1.2). Every row holds there. The first runs at ss and -40 C stopped on two faults of the ILFD's measurement, a free-running window too short for 1.93 GHz and a lock-range search that ended inside the range, and both are mended (notes on the ILFD bench at the slow and cold crossing). `make dcc-sweep` runs the DCC's search over 32 mismatch seeds at tt, ss and ff (`doc/dcc-mismatch.md`): the duty stays within 49.37 and 50.96 %, with the worst seeds 18 at ff and 2 at ss.

The bench times at each corner are in the notes on each bench. Most benches take longer than the plan's budget. The landing CI of the wire-load work took 6,509 s on 8 cores and the clean-clone run of commit 7a04479 7,464 s beside other runs, against the plan's 45 minutes, which stands in the pending list.

## Logic through the OpenROAD flow

`make flow-run RUN=<folder>` takes `hcg_ctrl` through the stock ORFS flow on the ASAP7 SLVT cells (`flow/config.mk`, `flow/constraint.sdc`, the bench `build/tb/flow`), timed at the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 0 C) libraries with a 5 % derate and the port budgets of the SDC, and prints `setup_slack_ps`, `hold_slack_ps` and `violations` from the flow's own reports. The first three runs missed setup by 659 to 847 ps on the PI filter's half-cycle path (notes on the flow). The PI filter now decodes the TDC reading before the falling-edge capture and sums the outcomes of its band step side by side, with the same behaviour in every cycle, which a million-cycle lockstep test against the previous filter shows (`make pi-lockstep`, part of `make test`; notes on the PI filter's half-cycle path). The run at commit cd4bdd8 met every row: +95.6 ps of setup slack, +17.4 ps of hold slack, no routing violation. One run takes 44 minutes of wall time and 80 core-minutes, and its planted fault (`tests/faults/sdc-units.patch`) as much again, so the flow is not yet part of the sign-off run. `make logic-power FLOW_RUN=<folder>` simulates the routed netlist in lock on the 8.0 GHz channel and gives the logic's power from that activity: 0.58 mW at typical, 1.22 mW at the slow corner and 0.68 mW at the fast one (notes on the logic's power).

## Getting started

On a fresh machine of this project's kind, as root, from the repository's root:

| what | command |
|---|---|
| the closed loop at tt, printing its figures | `make deps loop-tt` |
| one bench at one corner in its own folder | `make run-bench COMMAND=build/tb/dco CORNER=ss RUN=/tmp/dco-ss` |
| the tests | `make deps test` |
| the wire-load table, after a sign-off run of the same commit | `make wire-table` |
| the crossings | `make crossings` |
| the DCC's 32-seed mismatch sweep | `make dcc-sweep` |
| the logic through the OpenROAD flow, as its bench runs it | `make flow-run RUN=/tmp/flow` |
| the logic's power from that flow run's routed netlist | `make logic-power FLOW_RUN=/tmp/flow` |
| the datasheet's table of results, from the last sign-off run of this tree | `make datasheet-results` |
| the datasheet's plots, from the last sign-off run of this tree | `make plots` |
| the datasheet's plots, making their own runs first (about 40 minutes for the loop at tt) | `make plots-fresh` |

`make deps` installs the Debian packages of the build (g++, make, FFTW3, and gnuplot for the plots). The simulators come with the machine: ngspice 45 with XSPICE and OSDI, Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the ASAP7 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and holds each figure to the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

`.ci/run` builds everything from source, runs the tests, runs `signoff run signoff/henclockgen.toml` whole and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the shared varactor unit, and the top netlist `henclockgen.sp` |
| `rtl/` | the loop logic (`hcg_ctrl` and its modules) and its co-simulation wrapper |
| `tb/` | the block benches (`tb/dco`, `tb/ilfd`, `tb/dcc`), the loop bench (`tb/loop`), the logic bench (`tb/logic`), the flow bench (`tb/flow`) and the shared bench library (`tb/bench`) |
| `model/` | the C++ loop model around the Verilated logic, and the model bench |
| `meas/` | measurement library, its command-line program, the table writer and the plots' program |
| `tests/` | unit tests of the measurements, the model and the benches' analyses, with their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| `signoff/` | the sign-off configuration, one file a bench in `signoff/benches`, the locked limits and the pending list |
| `flow/` | the ORFS configuration and SDC of the logic (`hcg_ctrl`) on asap7 |
| `doc/` | the datasheet (`datasheet.rst`) and its plots (`img/`), the design review, the logic's reference, the wire-load table, the crossings, the DCC mismatch sweep, and notes on design failures |
