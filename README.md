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

Every figure is from the schematic (no block is drawn on ASAP7), at the typical corner (tt, 0.70 V, 25 C), and names the run that made it. Rows not yet met or not yet built stand in `signoff/pending`.

The run is the loop bench (`tb/loop`, built from `tb/loop/loop.cpp`) at tt through `signoff sim signoff/henclockgen.toml loop --corner tt`, which is what `make loop-tt` runs and what `signoff run` runs at that corner. It measures the blocks, starts the loop from the presets it finds with the divided clock 30 ps late, and makes two runs side by side: a settling run of 72 reference cycles with the DCO, the ILFD and the divider behavioural (an XSPICE oscillator at the divided rate, driven by the logic's fine code through the fine table just measured) and refbuf, tdc and ld_window as transistors, and ten reference cycles of the whole transistor deck. The logic is the Verilated `hcg_cosim` through d_cosim in both.

| row | limit | figure at tt | run | status |
|---|---|---|---|---|
| lock_settle_tt | settle_locked at least 1 | 1 (lock flag at cycle 38, held 34 cycles, final error 1.6 ps) | settling run | met |
| lock_tran_tt | tran_correct at least 1 | 1 (32 DCO cycles in every divided cycle, error -29.9 ps to -4.2 ps, fine code 222 to 228) | ten-cycle transistor run | met |
| ref_spur | at most -32 dBc | -57.0 dBc | ten-cycle transistor run, last 8 cycles | met at tt; ss and ff pending |
| power | at most 40 mW | 1.09 mW (analog blocks; the logic is not in it) | ten-cycle transistor run, last 8 cycles | met |
| lock_settle, lock_tran | at least 1 at every corner | 1 at tt | as above | ss and ff pending |
| dco_low, dco_high, dco_overlap | 5.0 GHz, 8.0 GHz, 15 % | no bench yet | | pending |
| divider_margin | 3 % | no bench yet | | pending |
| duty_low, duty_high | 47.5 % to 52.5 % | no bench yet | | pending |
| jitter, bandwidth_low, bandwidth_high, peaking, lock_time | 5.0 ps, 3.5 to 6.5 MHz, 2 dB, 30 us | no model yet | | pending |
| model_agreement | 20 % | no model yet | | pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | 0 failures, 0 unknowns, no negative slack, no violation | no bench yet | | pending |

Presets found at tt: band 28, fine 222, ILFD code 13 (free-running 3.98 GHz), DCO at 8.0001 GHz. TDC set point 22.97 ps (ref_in after div) with a step of 6.36 ps.

## Getting started

On a fresh machine of this project's kind, as root, from the repository's root:

| what | command |
|---|---|
| the closed loop at tt, printing its figures | `make deps loop-tt` |
| the tests | `make deps test` |

`make deps` installs the Debian packages of the build (g++, make, FFTW3). The simulators come with the machine: ngspice 45 with XSPICE and OSDI, Verilator 5, Icarus Verilog, Yosys with read_slang, and the ASAP7 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and holds each figure to the specification. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is not a sign-off.

`.ci/run` builds everything from source, runs the tests, runs `signoff run signoff/henclockgen.toml` whole and prints `signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top netlist `henclockgen.sp` |
| `rtl/` | the loop logic and its co-simulation wrapper |
| `tb/` | block decks, logic testbenches and the loop bench (`tb/loop`) |
| `meas/` | measurement library and command-line program |
| `tests/` | unit tests of the measurements, with their inputs in `tests/cases` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, the logic's reference, and notes on design failures |
