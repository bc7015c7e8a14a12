# Loop logic build and co-simulation notes

## Building the d_cosim library

`make rtl-cosim` builds `build/rtl/hcg_cosim.so` from every file in `rtl/`. The sources are copied to `build/rtl/src` with a `.v` extension and vlnggen runs in `build/rtl`, so every generated file stays out of the source tree. The command it runs is:

```
cd build/rtl && ngspice -- vlnggen --build-jobs 1 --top-module hcg_cosim -GKP_AT_16=1024 -GKI_AT_16=256 -GTRACK_AT_RESET=1 \
  src/hcg_cosim.v src/hcg_ctrl.v src/hcg_dcc.v src/hcg_fd.v src/hcg_lock.v src/hcg_pi.v src/hcg_regs.v src/hcg_sar.v src/hcg_seq.v
```

vlnggen takes the library and object folder names from the first argument that ends in `.v`. With `.sv` sources it finds none and writes a library called `.so` and a folder called `_obj_dir`, which is why the sources are copied and `hcg_cosim` goes first. Verilator still reads the copies as SystemVerilog. ngspice returns 0 even when vlnggen stops on an error, so the make rule checks that the library exists. Verilator stops on a -G option that names no parameter of the top, so a bench that set the first cut's KP, KI, N_PRESET or START_CYCLES must now set KP_AT_16, KI_AT_16 and N2_RESET (N2 itself, not N2 - 1); the start-up hold is fixed at 2 cycles by TRACK_AT_RESET.

The gains are set to 4 and 1 fine codes per TDC step and TRACK_AT_RESET to 1, so the smoke deck sees whole code steps from the presets. A bench that needs other presets or gains builds its own library with its own -G options.

## Running the smoke deck

The deck names the library as `./hcg_cosim.so` and runs from `build/rtl`. d_cosim passes the name to dlopen, which searches only the library path for a bare file name. Every XSPICE delay in the deck is set explicitly (adc_bridge and dac_bridge 1 ps, d_cosim 10 ps).

## Results

Run on this machine with Icarus 13.0, Verilator 5.046, Yosys 0.69 and ngspice 45.

| run | result |
|---|---|
| `make rtl-lint`, Verilator -Wall on each module | clean, with one waiver in `hcg_ctrl` and one in `hcg_cosim` for outputs left open, each with its reason in the source |
| `make rtl-lint`, Yosys read_slang and synth -top hcg_ctrl | no errors and no Yosys warnings (ABC notes that a partition is combinational); 9,038 generic cells, 516 of them flops, after the fixes of the design review of the logic as built |
| PI testbench | 22 passed, 0 failed |
| lock testbench with the wrapper reset test | 22 passed, 0 failed |
| co-simulation smoke deck | 9 passed, 0 failed |

In the smoke deck the fine code reads 128 until the rising edge at 65 ns, 118 after it and 116 one cycle later, for a reading of +2 launched at 61 ns. The falling edge pattern raises it to 164, and it settles at 132 when the reading returns to zero.

Not run here: the ORFS flow and co-simulation of `hcg_ctrl` with a transistor block.

## Second output vector

The DTC code leaves `hcg_cosim` in a second output vector, dtc_out[15:0], with the code in bits 9:0 and bits 15:10 held low for the fractional mode's carry and mode bits. vlnggen wrote `outputs.h` with dtc_out first and dout second, so the d_cosim output list runs from dtc_out[15] down to dtc_out[0] and then from dout[31] down to dout[0] (the logic's reference, co-simulation wrapper). `make rtl-cosim` reads that order back from `outputs.h` and fails on any other.

The smoke deck moved to `tb/logic/cosim_smoke.sp`. It reads the code through dac_bridge lines with 20 ps edges and checks the code in reset (211) and on the first dithered edges (218, 210, 218, 218, and 207 at 66 ns), the 10-90 % edge of a code line under 30 ps, and the spare bits low. With the dither on, the fine code carries the subtracted dither term, so the expected fine codes changed from 128, 128, 118, 116, 164, 132 to 126, 125, 117, 114, 161, 128. All the expected codes are those of `hcg_cosim` run in Icarus on the same stimulus, and ngspice gave the same codes. At commit 53985e3, `make rtl-test` gave the smoke deck 17 passed, 0 failed, and the library built in 12 s.
