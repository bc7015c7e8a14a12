# dcc bench

The dcc bench (`build/tb/dcc`, from `tb/dcc/dcc.cpp` and the decks `tb/dcc/*.sp`) measures the spine's duty cycle at 8.0 GHz after the search, at one corner, over eight fixed mismatch samples. Every figure below is from the schematic.

## Form

The bench first finds the DCO code nearest 8.0 GHz by bisection, band at fine 0 and then fine, with the DCO loaded by the DCC (`tb/dcc/dco_probe.sp`, 1.5 ns a probe). It fails if no code comes within 1 % of 8.0 GHz.

It then writes a copy of the dcc, outbuf, duty_det and strongarm cells for each sample, each device with BSIM-CMG's delvtrand drawn from a normal distribution of 30 mV over the square root of its fin count. Sample k draws from a Mersenne Twister seeded with k, in the order of the devices in the netlist. The DCO's own devices carry no offset.

One transient (`tb/dcc/search.sp`, one `tb/dcc/path.sp` a sample) holds the DCO at that code, driving eight output paths and a ninth without mismatch. Each sample's path is the DCC, the outbuf, the spine load (50 fF of wire and the BUFx16f drawn as its two stages with the extracted capacitance of its input net), the detector on the spine and the comparator. The eight searches are the Verilated `hcg_dcc`, eight instances in one d_cosim wrapper (`tb/dcc/dcc_cosim.sv`), on a 250 MHz reference with 30 ps edges. Their outputs reach the blocks through a bridge and 1 kOhm, with 1 fF of wire on every net. The search starts on the falling edge at 6.5 ns and sets its final code at 46.5 ns. The spine's duty is measured at the 50 % crossings over the 12 cycles from 47.0 to 48.5 ns. The ninth path steps through every code for 1.4 ns each and gives the step and the range from the duty over the last 0.75 ns of each code.

| figure | meaning |
|---|---|
| duty_min_pct, duty_max_pct | lowest and highest spine duty after the search over the eight samples |
| dcc_step_pct | largest step between adjacent codes, nominal path |
| dcc_range_low_pct, dcc_range_high_pct | duty at code 16 less that at code 0, and at code 31 less that at code 16 |

The bench fails on any failed or aborted transient, a waveform that ends early, a search that does not end, or a figure it cannot measure.

Note that the vlnggen shim of this ngspice did not compile a wrapper with one 72-bit output vector, and its source reads every port through a shift of an int, which is wrong above bit 31. The wrapper therefore has one 9-bit output vector a sample, and the bench reads their order from the `outputs.h` that vlnggen wrote. Eight d_cosim instances, each loading its own copy of a one-sample library, ended in a segmentation fault of ngspice at tt, so the eight searches share one instance.

## Cost

Device evaluation sets the cost: the deck holds about 1,100 BSIM-CMG instances and needs about 24,000 time points. The searches cannot go faster than one decision a reference cycle, and ten decisions with the start take 48.5 ns. Eight separate decks cost the same, because one output path alone took 3.7 s of CPU a nanosecond at tt against 28 s for the eight paths together. The bench took 22 min at tt, 22 min at ss and 30 min at ff of CPU (one thread, the times in the table), four to six times the plan's 5 core-minutes a corner.

## Results

| run | corner | DCO | duty min | duty max | step | range down, up | time |
|---|---|---|---|---|---|---|---|
| first cut of the DCC | tt | band 25, fine 82, 7.9999 GHz | 49.67 % | 50.93 % | 0.61 % | 8.99 %, 8.53 % | 1,210 s |
| DCC recentred and 25 % longer varactors | tt | band 24, fine 159, 7.9993 GHz | 49.93 % | 50.55 % | 0.81 % | 11.54 %, 10.97 % | 1,337 s |
| DCC recentred and 25 % longer varactors | ss | band 30, fine 97, 7.9998 GHz | 49.84 % | 51.01 % | 1.05 % | 14.21 %, 12.47 % | 1,295 s |
| DCC recentred and 25 % longer varactors | ff | band 20, fine 175, 8.0003 GHz | 49.11 % | 50.09 % | 0.87 % | 12.43 %, 11.90 % | 1,828 s |
| as above, wire = 2 | ff | band 20, fine 176, 8.0001 GHz | 49.48 % | 50.44 % | 1.00 % | 13.25 %, 12.96 % | 1,914 s |
| as above, wire = 2, midpoint fixed | ss | band 30, fine 100, 7.9997 GHz | 44.55 % | 52.18 % | 2.19 % | 25.59 %, 25.19 % | 1,188 s |

The nominal path crosses 50 % near code 9 in the first run at tt and near code 14 in the second. The samples ended at codes 2 to 17 in the first run and at codes 7 to 22 in the second. At ss the nominal path crosses 50 % near code 21 and the samples ended at codes 10 to 31. Sample 2 read low at every trial code in both halves of the search, so it ended at code 31 with 49.84 %, at the top of the range. At ff the nominal path crosses 50 % near code 10 and the samples ended at codes 4 to 15. Every sample at ff ended between 49.1 and 50.1 %, so the loop settles about 0.5 % below 50 % at that corner. That points to the difference between the spine's area, which the detector compares with half the supply, and its 50 % crossings.

The runs at wire = 2 were made by hand (`WIRE=2` with the project's runner), because the bench prints its figures at the corner's own wire scale only. The first one at ss found the midpoint overflow of the search (see the note on it), and the ff run at wire = 2 was made with the logic before that fix, which no sample there reached.

At ss with doubled wire loads the nominal path gives 42.1 % at code 16 and crosses 50 % near code 21, and the steps grow to 1.4 to 2.2 %, because the slower varactor nodes pass a narrow pulse with more gain. Three samples needed all of the range, and sample 2 ended at code 31 with 44.55 %, so duty_low_wire2 is missed at ss. The DCC's code 16 sits too low at ss for the wire = 2 case, which the next step of the centring must take into account.

The rows duty_low and duty_high (47.5 and 52.5 %) and their stretch rows (48.5 and 51.5 %) are met at tt, ss and ff by the second design. The margin that remains is in the range at ss, where one sample needed all of it.
