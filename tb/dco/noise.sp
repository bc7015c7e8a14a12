dco device noise at bias points of its cycle, ring nodes held at sampled voltages
.include @header@
.include @netlist@

* supplies
Vdco vdco 0 {vdd}
Ven en 0 dc {vdd} ac 1

* dco at the code of the target, output loaded by its wire only because the held ring
* nodes isolate the buffer
Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdco 0 dco
Cw_out out 0 {1f*wire}
@codes@

* holds
* an op of the running ring has no solution, so each ring node is held at the voltage the
* transient shows at one phase. the noise current of every device then flows into the holds
Vhold1 hold1 0 0
Vsense1 xdco.ring1 hold1 0
Vhold2 hold2 0 0
Vsense2 xdco.ring2 hold2 0
Vhold3 hold3 0 0
Vsense3 xdco.ring3 hold3 0
Bsense sense 0 v = i(Vsense1) + i(Vsense2) + i(Vsense3)
Rsense sense 0 1e12 noisy=0

* every op would start from 0 V, where a node that only transistors drive is held by
* leakage alone and the solver loses its pivots. gmin stepping from there fails now and
* then at ff and can end with a ring node millivolts off its hold, so source stepping is
* used alone. at low source levels at ss and -40 C even that leakage is lost in the
* rounding of the 1 mohm inner resistors of the devices, so every node gets a 10 gohm
* shunt in the op. it moved the op there by 1.6 uV at most (the one-fin code inverters)
* and does not enter the noise analysis
.options method=trap gminsteps=-1 noopiter rshunt=1e10
.control
set num_threads=1
@points@
rusage totiter
echo loop_deck_done
.endc
.end
