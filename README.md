# henclockgen

henclockgen is the clock generator of the SoC: an all-digital PLL on ASAP7 FinFETs at 0.7 V that drives the clock spine at 5.0 to 8.0 GHz from a 250 MHz reference. A single-ended three-stage ring DCO with a 5-bit coarse bank and an 8-bit fine bank of equal MOS varactor units feeds a ring-type injection-locked divide-by-2 and a TSPC divide-by-10 to 16. A 16-tap TDC compares the divided clock with the reference delayed by a 10-bit DTC, and a PI filter with a sigma-delta dither of the fine code closes the loop at 5 MHz. The logic dithers the DTC's code by about one TDC step either way and subtracts the dither from the TDC's reading with a learned ratio, so the TDC is linear and its limit cycle is gone. The fractional mode, the spread spectrum and the loop-gain calibration that the DTC will also carry are not built yet, and their rows stand in `signoff/pending`. A SAR search, driven by a digital quadricorrelator frequency detector, centres the injection-locked divider on the channel, and a switched-edge duty-cycle corrector with an integrating detector and a StrongARM comparator trims the spine's duty cycle. Circuits are hand-written SPICE for ngspice, the logic is SystemVerilog, and the loop bench, the measurements and the model are C++17.

```
ref_in -> refbuf -+-> ref (logic clock) ----------------------------+
                  |                                                 |
                  +-> dtc -> ref_d --------------+                  |
                       ^                         v                  v
        +-> dco --+-> dcc -> outbuf -+-> spine  tdc, ld_window -> +-----------+
        |   ^     |                  +-> duty_det -> strongarm -> |           |
        |   |     v                                               |  hcg_ctrl |
        |   |   ilfd (/2) -> tspc_div (/N2) -> div -------------->|  (logic,  |
        |   |     ^            |  divq_i/q ---------------------->|  ref clk) |
        |   +-----+------------+--- band, fine, ilfd code, N2, sync,          |
        |                           dcc code, dtc code -----------+-----------+
```

## Results

The clean-clone run of `.ci/run` at commit 1e32316 (8 cores, empty HOME) ended in SIGNOFF OPEN with exit 0 in 3,941 s (benches 2,625 s, faults 1,155 s): 37 of 47 items passed, the 10 open items are the fractional, spread-spectrum and calibrated-bandwidth rows of the fractional-N extension, which are not built and stand in `signoff/pending`, and 5 of 5 faults were caught (the fifth, `tests/faults/dither-sign.patch`, adds the dither to the TDC reading and fails the logic bench). `make test` gave 2,507 passed, 0 failed. In that run, with the TDC dithered through the DTC, the jitter is at most 0.947 ps (ss, 0.648 ps at best) against 1.2, the largest tone of the run with no random source at most -56.9 dBc against -50 (a bound, no tone stands above the floor), the bandwidth 4.53 to 6.38 MHz with at most 1.62 dB of peaking, the DTC's range at least 501 ps and its LSB at most 0.533 ps at both wire scales, and the locked transistor deck draws 4.38 mW at tt, the DTC included. The tables below are from the earlier run of commit 5908313, before the DTC, and are kept until they are redrawn from a run of the current design.

Every figure is from the schematic (no block is drawn on ASAP7) or from the loop model, as its row says. The benches run at tt (0.70 V, 25 C), ss (0.665 V, 125 C, passives 1.2) and ff (0.735 V, -40 C, passives 0.8) with the wire loads of the specification. The figures below come from the clean-clone run of `.ci/run` at commit 5908313 (`signoff run`, 8 cores, SIGNOFF PASS, 2,342 s), except the logic's power, which comes from a run by hand. The datasheet (`doc/datasheet.rst`) holds the same run's table, written by `make datasheet-results`. Parts not yet built and figures not yet met stand in `signoff/pending`.

| row | limit | tt | ss | ff | run, source |
|---|---|---|---|---|---|
| dco_low | at most 5.0 GHz | 4.125 | 3.552 | 4.465 | dco bench in the clean-clone `.ci/run` at commit 5908313 (signoff run), schematic |
| dco_high | at least 8.0 GHz | 11.27 | 8.685 | 14.26 | as dco_low |
| dco_overlap | at least 15 % | 42.4 | 42.6 | 42.7 | as dco_low |
| divider_margin | at least 3 % | 29.5 | 28.2 | 29.4 | ilfd bench in the same run, schematic |
| duty_low, duty_high | 47.5 % to 52.5 % | 49.97 to 50.55 | 50.04 to 50.80 | 49.64 to 50.21 | dcc bench in the same run, 8 mismatch samples, schematic |
| jitter | at most 5.0 ps rms | 1.66 | 2.06 | 1.39 | model bench in the same run, loop model on blocks measured at the corner, every random source on (an estimate from the impulse sensitivity function and .noise) |
| bandwidth_low, bandwidth_high | 3.5 to 6.5 MHz | 5.22 | 4.14 | 6.22 | as jitter, model |
| peaking | at most 2 dB | 0.95 | 1.21 | 0.89 | as jitter, model |
| lock_time | at most 30 us | 17.7 | 19.9 | 16.0 | as jitter, 1,120 cold starts a corner, model; with one forced retry 23.5, 25.1 and 22.1 us |
| lock_settle | at least 1 | 1 (flag at cycle 36, held 36) | 1 (cycle 34, held 38) | 1 (cycle 36, held 36) | loop bench in the same run, settling run (behavioural DCO and dividers, transistor refbuf, tdc and ld_window) |
| lock_tran | at least 1 | 1 (-30.0 to -10.3 ps) | 1 (-29.9 to -10.8 ps) | 1 (-30.0 to +4.8 ps) | as lock_settle, ten reference cycles of the whole transistor deck |
| ref_spur | at most -32 dBc | -56.7 | -59.8 | -52.0 | as lock_settle, transistor run |
| power | at most 40 mW at tt | 4.15 mW analog, 0.85 mW logic | | | analog: as lock_settle, transistor run; logic: `make logic-power` on the routed netlist of the flow bench in the clean-clone run of commit 08bd2a6 (the same logic), with the activity of its gate-level simulation in lock (notes on the logic's power) |
| model_agreement | at most 20 % | 8.73 | 7.21 | 11.66 | as lock_settle, model against the transistor run on the 30 ps step |
| logic_bench | 0 failures | 0 of 590 checks | | | logic bench (Icarus, no corner) in the same run |
| logic_reset | 0 unknowns | 0 | | | as logic_bench |
| flow_setup, flow_hold, flow_route | no negative slack, no violation | +96.3 ps setup (slow corner), +16.9 ps hold (fast corner), 0 violations | | | flow bench in the same run, the OpenROAD flow of the logic on four threads |
| dco_low_wire2 | at most 5.0 GHz | 4.123 | 3.551 | 4.464 | as dco_low, band table with every wire load doubled in the same run |
| dco_high_wire2 | at least 8.0 GHz | 11.26 | 8.679 | 14.26 | as dco_low_wire2 |
| dco_overlap_wire2 | at least 15 % | 42.6 | 42.7 | 42.7 | as dco_low_wire2 |
| divider_margin_wire2 | at least 3 % | 29.6 | 25.7 | 29.2 | as divider_margin, free-running frequencies and lock ranges at wire = 2 in the same run |
| duty_low_wire2, duty_high_wire2 | 47.5 % to 52.5 % | 49.99 to 50.60 | 50.18 to 50.93 | 49.71 to 50.27 | as duty_low, the search at wire = 2 beside the one at wire = 1 in the same run |

The stretch rows are met in the same run: jitter at most 2.06 ps against 4.0, and duty within 49.64 and 50.80 % against 48.5 to 51.5 %.

The whole transistor deck runs at a 2 ps step at every corner. At ff it used to stop there and run again at 1 ps, because the divider's nodes between series devices held only 0.024 fF of gate overlap (the kit's device cards give a diffusion no capacitance) and the solution went to NaN on the terminal count. Each of those nodes now carries 0.05 fF of diffusion (notes on the loop decks at ff). A deck with XSPICE devices runs at a trtol of 1, which reads the ring a few MHz faster than the fine table, so the loop bench scales the model's fine table to the transistor run's own DCO while the preset is held (notes on the loop's model agreement). The loop bench and the model run the logic's own reset values (KP_AT_16 170, KI_AT_16 4) at every corner. The run of commit 5908313 that the tables above come from ran KP_AT_16 179, found with the model at tt for 5 MHz and a damping of 1.1 before the DTC. The dithered TDC is linear and raised the loop gain, so KP_AT_16 is now 170 (Loop logic, Parameters). The R1 relock (0.5 % off at half a period) locks within its 512 cycles through the phase path's gear shift, which raises both gains eight times while the TDC reading stays clipped before lock (Loop logic, Gear shift).

Other figures of the block benches, from the same clean-clone run of commit 5908313 (schematic):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| band step W (fine codes) | 180.02 | 179.96 | 180.05 | dco |
| fine DNL (LSB) | 0.10 | 0.09 | 0.08 | dco |
| K_fine at 8.0 GHz (MHz a code) | 1.696 | 1.863 | 1.686 | dco |
| L(1 MHz) at 8.0 GHz (dBc/Hz, estimate) | -89.8 | -88.1 | -91.3 | dco |
| DCO power at 8.0 GHz (mW) | 3.46 | 2.24 | 5.44 | dco |
| ILFD margin at the SAR's code (%) | 29.0 | 28.7 | 29.4 | ilfd |
| ILFD map error (bands) | 0.90 | 0.99 | 0.74 | ilfd |
| TDC step, set point (ps) | 6.27, 29.6 | 8.02, 35.4 | 5.33, 27.1 | loop |
| loop gain against tt | 1 | 0.855 | 1.17 | loop |

The jitter is judged on time-domain runs of the model (2^18 reference cycles at N2 = 16, seed 1), because the TDC is not dithered: with random noise far below its 6.3 ps step, the loop's phase wanders inside one step until it crosses a threshold, a limit cycle that the linear model cannot show. The model bench prints a run with no random source, one with each source alone and one with every source (notes on the jitter split). The dividers', refbuf's and TDC's noise is measured by the model bench at the corner from `.noise` at bias points along each edge (283, 448 and 198 fs rms at tt, ss and ff, notes on the edge noise). From the same run:

| time-domain run, ps rms | tt | ss | ff |
|---|---|---|---|
| no random source (the limit cycle) | 1.51 | 1.90 | 1.22 |
| DCO thermal alone | 1.62 | 2.08 | 1.32 |
| DCO flicker alone | 1.90 | 2.30 | 1.56 |
| reference alone | 1.43 | 1.79 | 1.14 |
| dividers, refbuf and TDC alone | 1.33 | 1.48 | 1.12 |
| every source (the jitter row) | 1.66 | 2.06 | 1.39 |
| largest tone of the run with no random source | -25.6 dBc at 153 kHz | -25.3 dBc at 14.5 kHz | -28.3 dBc at 122 kHz |

The limit cycle sets most of the jitter at every corner. DCO flicker alone adds 13 to 18 times its power on the linear model, and the reference's noise and the edges' noise lower the jitter, because they dither the TDC. The linear model on the fitted loop gives 0.72, 0.94 and 0.62 ps for every source together, TDC quantisation included, and does not add up to the runs.

## Wire loads and crossings

ASAP7 draws no analog block, so the layout step is stood in for by doubling every wire load (wire = 2). The dco, ilfd and dcc benches run their wire = 2 decks beside their wire = 1 decks and print both, and `make wire-table` reruns the model and loop benches with WIRE=2 at tt, ss and ff and writes the wire-load table (`doc/wire-table.md`), every row at both scales with the margin left, worst corner first. Its wire = 1 column is the clean-clone run of commit 7a04479, and its wire = 2 runs were made at the commits listed in its table of runs, all before the core pool, the divider's diffusion and the smaller sequencer. The doubled spine wire made the outbuf multiply the DCC's duty error by 2.0 at ss (probe decks recorded at commit adf47aa) and one mismatch sample missed duty_low, so the DCC is four times larger and the outbuf's last stage 80 and 120 fins (notes on the wire = 2 miss). In that table, with every wire load doubled the loop model's bandwidth falls by 7 to 10 % (4.76 MHz at tt and 3.83 MHz at ss against 3.5, model bench with WIRE=2 at commit 856a9d0), because the TDC's taps slow down, and the transistor loop locks at every corner (settling run and ten-cycle transistor run, loop bench with WIRE=2 at commit 677fd4e). At ff the model bench at wire = 2 first stopped on the operating point of its DCO noise deck, where gmin stepping from the zero start failed. The deck now reaches every operating point by source stepping and checks that each ring node sits on its hold (notes on the DCO noise deck's operating point), and the bench at ff and wire = 2 (commit 31ab3f3) gives 5.85 MHz, 0.92 dB of peaking, 1.48 ps of jitter and a lock in 17.5 us.

`make crossings` runs each block's bench once at four crossings of the corners (`doc/crossings.md`): ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, and the passives spread against the transistors (ss with rscale and cscale 0.8, ff with 1.2). The model, dco and ilfd benches ran at commit beed98d and the dcc bench at commit ff7277a, whose bench and blocks are unchanged since, and every row held at every crossing (jitter at most 2.07 ps, lock_time at most 22.9 us, and a forced-retry cold start within 29.3 us). The DCO's noise decks had failed their operating point at ss and -40 C, where source stepping from deep subthreshold stalls, and they now reach it with rshunt, which `.noise` leaves out (notes on the DCO noise deck's operating point). The first runs at ss and -40 C stopped on two faults of the ILFD's measurement, a free-running window too short for 1.93 GHz and a lock-range search that ended inside the range, and both are mended (notes on the ILFD bench at the slow and cold crossing). `make dcc-sweep` runs the DCC's search over 32 mismatch seeds at tt, ss and ff (`doc/dcc-mismatch.md`). Rerun whole on the current deck at commit 85379a4, whose DCC path is the one signed off here, it kept the duty within 49.55 and 50.80 % over all 96 samples, with the worst seeds 17 at ff and 7 at ss, in 126 core-minutes on two cores.

## CI time

Every ngspice run of the benches takes a core from a pool of lock files shared by all benches on the machine (`tb/bench`), so the benches that sign-off starts together keep one simulation a core, and the loop bench, the longest, takes a free core first. With the same decks and the same time points, the earlier runs with up to 20 processes on the 8 cores had cost up to 2.8 times the CPU (the dco bench at ff, commit a069901 against its run before the pool, notes on the DCO and ILFD benches). The clean-clone run of `.ci/run` at commit 5908313 took 2,342 s in all on 8 cores with an empty HOME, of which sign-off's benches took 1,794 s and its faults 430 s. Each bench prints its own CPU seconds (`cpu_s`). From that run's logs:

| bench | tt | ss | ff | budget (core-minutes a corner) |
|---|---|---|---|---|
| loop | 1,355 s wall, 31.5 core-minutes | 1,145 s, 27.3 | 1,683 s, 37.2 | 50 |
| dcc | 1,701 s, 18.3 | 1,576 s, 17.1 | 1,674 s, 19.4 | 35 |
| model | 1,358 s, 7.7 | 606 s, 6.8 | 444 s, 8.8 | 10 |
| dco | 210 s, 3.7 | 318 s, 4.1 | 163 s, 3.5 | 8 |
| ilfd | 177 s, 3.4 | 205 s, 4.0 | 116 s, 3.5 | 8 |
| flow (once) | 1,108 s, 36.2 | | | 40 |
| logic (once) | 18 s | | | 2 |

The wall times include the wait for a core. The model bench now also measures the edge noise of refbuf, the TDC and the dividers (20 to 39 s of CPU a corner, `make edge-noise` at commit 50276d6) and runs the jitter split and the forced-retry cold starts, and at ff it comes within 1.2 core-minutes of its budget. The faults ran after the benches, each as its own sign-off run on two workers: dco_coarse_order 344 s (dco_overlap -125.3 % at ff, 15.8 core-minutes over three corners), fine_unit 428 s (bandwidth_high 50.1 MHz at ff, 23.9 core-minutes), sdc_units 118 s (flow_setup -3,355 ps, stopped after the floorplan, 1.6 core-minutes) and sar_sign 21 s (131 failures of the logic bench). The run on two cores is not timed. A later clean-clone run of `.ci/run`, of commit 7d0804f (the same circuits, logic and benches, with the tests' shared checks), took 1,858 s on the otherwise idle machine, with SIGNOFF PASS, benches 1,434 s and faults 323 s; the loop bench at ff ended it after 1,351 s and 28.3 core-minutes.

## Logic through the OpenROAD flow

`make flow-run RUN=<folder>` takes `hcg_ctrl` through the stock ORFS flow on the ASAP7 SLVT cells (`flow/config.mk`, `flow/constraint.sdc`, the bench `build/tb/flow`), timed at the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 0 C) libraries with a 5 % derate and the port budgets of the SDC, and prints `setup_slack_ps`, `hold_slack_ps` and `violations` from the flow's own reports. The first three runs missed setup by 659 to 847 ps on the PI filter's half-cycle path (attempts 2 and 3, recorded at commit 04e6d41, notes on the flow). The PI filter now decodes the TDC reading before the falling-edge capture and sums the outcomes of its band step side by side, with the same behaviour in every cycle, which a million-cycle lockstep test against the previous filter shows (`make pi-lockstep`, part of `make test`; notes on the PI filter's half-cycle path). The sequencer's once-a-window products (the band check and the frequency-mode move) now share one squarer and one multiplier. Their results are the same as before, except that the search register can trail a change by up to 10 cycles and a written band gain reaches the band check up to 14 cycles later (the logic's reference), which a lockstep test against the previous sequencer shows (`make seq-lockstep`, part of `make test`; notes on the logic's size). That cut the logic from 10,036 to 8,772 cells at the flow's synthesis (ORFS synthesis of commit a069901 against `make flow-run` at commit 3c45839), and the retry that keeps the search brought it to 8,926 (flow bench in the clean-clone run of commit 5908313). The logic with hcg_dtc is 13,029 cells (`make flow-run` at commit 1a22f57). The flow runs on four threads inside the sign-off run, every repair_timing call is bounded to 500 iterations, and the bench stops after the floorplan's repair when the worst setup slack there is below -500 ps (the logic with hcg_dtc sat at +68.3 ps there in `make flow-run` at commit 1a22f57), so that its planted fault (`tests/faults/sdc-units.patch`) ends in minutes (notes on the flow). In the clean-clone run of commit 5908313 the flow met every row with +96.3 ps of setup slack, +16.9 ps of hold slack and no routing violation, in 1,108 s and 36 core-minutes. `make logic-power FLOW_RUN=<folder>` simulates the routed netlist in lock on the 8.0 GHz channel and gives the logic's power from that activity: 0.85 mW at typical, 1.29 mW at the slow corner and 0.87 mW at the fast one on the routed netlist of the clean-clone run of commit 08bd2a6, the same logic (notes on the logic's power). That is above the architecture's 0.6 mW for the logic, which it met with 0.58 mW before the sequencer's shared arithmetic (routed netlist of commit cd4bdd8). The logic with hcg_dtc draws 1.69 mW at typical (`make logic-power` on the routed netlist of `make flow-run` at commit 1a22f57, notes on the logic's power).

## Getting started

On a fresh machine of this project's kind, as root, from the repository's root:

| what | command |
|---|---|
| the closed loop at tt, printing its figures | `make deps loop-tt` |
| one bench at one corner in its own folder | `make run-bench COMMAND=build/tb/dco CORNER=ss RUN=/tmp/dco-ss` |
| one hand-run deck at one corner (the first-cut decks of refbuf, tspc_div, the comparator and the TDC's sampler) | `make sim DECK=tb/refbuf/refbuf.sp CORNER=ss RUN=/tmp/refbuf-ss` |
| the tests | `make deps test` |
| the wire-load table, after a sign-off run of the same commit | `make wire-table` |
| the crossings | `make crossings` |
| the DCC's 32-seed mismatch sweep | `make dcc-sweep` |
| the logic through the OpenROAD flow, as its bench runs it | `make flow-run RUN=/tmp/flow` |
| the logic's power from that flow run's routed netlist | `make logic-power FLOW_RUN=/tmp/flow` |
| the datasheet's table of results, from the last sign-off run of this tree | `make datasheet-results` |
| the datasheet's plots, from the last sign-off run of this tree | `make plots` |
| the datasheet's plots, making their own runs first (the loop bench at tt took 66.5 core-minutes in the clean-clone run of commit f866241) | `make plots-fresh` |

`make deps` installs the Debian packages of the build (g++, make, FFTW3, and gnuplot for the plots). The simulators come with the machine: ngspice 45 with XSPICE and OSDI, Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the ASAP7 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and holds each figure to the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off. On a clean clone of commit 5908313, `signoff run signoff/henclockgen.toml --release`, which applies the release bars and allows nothing open, ended in SIGNOFF PASS: 29 of 29 specification items in 1,758 s and 4 of 4 faults caught in 323 s, with the stretch rows met. The pending list's rows are the project's own (design targets of the architecture and open items of the verification, none a row of the specification), and the release run did not count them as open items.

`.ci/run` builds everything from source, runs the tests, runs `signoff run signoff/henclockgen.toml` whole and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, the shared varactor unit, and the top netlist `henclockgen.sp` |
| `rtl/` | the loop logic (`hcg_ctrl` and its modules) and its co-simulation wrapper |
| `tb/` | the block benches (`tb/dco`, `tb/ilfd`, `tb/dcc`, `tb/dtc`), the first-cut decks of their blocks (`tb/refbuf`, `tb/tspc_div`, `tb/tdc`, `tb/dcc`), the loop bench (`tb/loop`), the logic bench (`tb/logic`), the flow bench (`tb/flow`) and the shared bench library (`tb/bench`) |
| `model/` | the C++ loop model around the Verilated logic, and the model bench |
| `meas/` | measurement library, its command-line program, the table writer and the plots' program |
| `tests/` | unit tests of the measurements, the model and the benches' analyses, with their inputs in `tests/cases`, and the planted faults in `tests/faults` |
| `signoff/` | the sign-off configuration, one file a bench in `signoff/benches`, the locked limits and the pending list |
| `flow/` | the ORFS configuration and SDC of the logic (`hcg_ctrl`) on asap7 |
| `doc/` | the datasheet (`datasheet.rst`) and its plots (`img/`), the design review, the logic's reference, the wire-load table, the crossings, the DCC mismatch sweep, and notes on design failures |
