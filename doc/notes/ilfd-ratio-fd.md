# Division ratio and frequency-detector sign

`make ilfd-ratio` runs `build/tb/ilfd_ratio` (from `tb/ilfd/ratio.cpp`) at one corner. For each N2 it runs the transistor ILFD at the code the SAR keeps for the channel (N2 times 500 MHz), driven by the DCO's output stage, into the whole tspc_div with n = N2 - 1. The divider's divq_i and divq_q go through adc bridges into the Verilated hcg_fd (`tb/ilfd/fd_cosim.sv` gives it one input and one output vector) with a window of 6 reference cycles, and the reference runs at 250 MHz with 30 ps edges.

The input sits 25 % above the channel for the first window and 25 % below it for the second, so div runs at 1.25 and then 0.75 times the reference. The FD's phase difference then turns by a quarter quadrant a sample, and a window of 6 samples must count +1 or +2 above the channel and -1 or -2 below it. A channel passes when every divided cycle away from the start and the switch holds exactly 2 N2 input cycles, divq_q rises within 0.05 of its period of a quarter period after divq_i, and both counts have the right sign. The program prints `ratio_failures` and `fd_sign_failures`.

## Results

| corner | N2 | divided cycle | divq_q lag | FD count above, below | run |
|---|---|---|---|---|---|
| tt | 10 to 16 | 2 N2 input cycles at every N2 | 0.2501 of its period at every N2 | +1, -1 at every N2 but 13, which gave +1, -2 | all seven channels, 41 core-minutes |
| ss | 10 to 16 | 2 N2 input cycles at every N2 | 0.2501 of its period at every N2 | +1, -1 at every N2 | all seven channels, 39 core-minutes, 23 minutes on two cores |
| ff | 10 and 16 | 20 and 32 input cycles | 0.2501 | +1, -2 at N2 = 10 and +1, -1 at N2 = 16 | two channels, 25 core-minutes, both run again at a 1 ps step after a step-too-small at 2 ps |
| ff | 11 to 15 | 2 N2 input cycles at every N2 | 0.2501 at every N2 | +1, -1 at N2 = 11, 13 and 15, +1, -2 at N2 = 12 and 14 | one channel at a time (`make ilfd-ratio CORNER=ff N2=11` and so on), 13 to 19 core-minutes a channel, each run again at a 1 ps step |

At every corner and every N2 from 10 to 16, ratio_failures = 0 and fd_sign_failures = 0. The SAR kept codes 4, 6, 7, 8 and 9 for N2 = 11 to 15 at ff. A channel takes 5 to 19 core-minutes, because the divider's 227 transistors set the cost of every time point and ff needs the 1 ps step, so the program is a make target and not part of the sign-off bench.
