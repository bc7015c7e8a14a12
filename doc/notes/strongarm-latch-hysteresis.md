# strongarm: the sr latch gave hysteresis of several millivolts

The first comparator kept its previous decision for inputs of up to 5 mV of the other sign, in a step test at tt with the clock and loads of the comparator deck (`tb/dcc/comparator.sp`, then `tb/duty_comparator_tt.sp`). The latch nodes drove nand gates directly. The input capacitance of a nand depends on its state, through the channel of its lower series device and the Miller charge of its output, so the node on the side of the previous decision was slower. Both latch nodes now drive equal inverters, and the sr latch of two nors sits behind them. The comparator then resolves 0.1 mV either way, and the ramp in tb/duty_comparator_tt.sp finds an offset within 10 uV of zero and a hysteresis of -20 uV, two steps of the ramp's resolution.
