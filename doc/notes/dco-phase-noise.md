# DCO phase noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the DCO's phase noise is an estimate from the impulse sensitivity function (ISF) of each ring node and from `.noise` at bias points of the cycle. The dco bench makes it at the code it finds for 8.0 GHz, on the same loads as its frequency runs.

## Method

Two transients run side by side, one with 36 charge kicks and one without. Each kick is a 2 ps triangle of 1 fC (about 1.3 % of the charge swing of a ring node) into one ring node, with the nodes taken in turn, 12 phases a node and the sign alternating, three cycles apart. The shift of the output edges against the run without kicks, averaged over the edges that come at least 1.2 periods after a kick, gives the step of that kick, so the ILFD's load pattern cancels. The ISF sample is h = -2 pi (step / period) / charge, in rad/C, at the kick's phase after the rising output edge.

An operating point of a running ring has no solution, so each bias point holds the three ring nodes at the voltages that the run without kicks shows at the instant of a kick. `.noise` then gives the noise current of every device into the holds. The white part of each ring device is taken at 1 GHz and the flicker part from its 1/f term at 1 MHz. With S_j the white current density into node j and K_d the flicker coefficient of device d,

- L(f) thermal = sum over nodes of mean(h_j^2 S_j) / (2 (2 pi f)^2)
- L(f) flicker = sum over devices of mean(h_j sqrt(K_d))^2 / (2 f (2 pi f)^2)

where the mean runs over the phases of the cycle. The flicker term treats each device's 1/f noise as one process whose size follows the device's bias over the cycle.

Not in the estimate: the code-line drivers, whose noise reaches a ring node through the varactors (about 4 % of a ring device's noise current at the carrier, by hand), the output buffer, and supply noise.

## Results

| corner | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) | flicker corner (MHz) | DCO power (mW) | run |
|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | -61.9 | -89.8 | 1.42 | 3.46 | dco bench, schematic, estimate |
| ss, 0.665 V, 125 C | -61.0 | -88.1 | 0.85 | 2.24 | dco bench, schematic, estimate |
| ff, 0.735 V, -40 C | -63.0 | -91.4 | 1.92 | 5.43 | dco bench, schematic, estimate |

The design target, at most -88 dBc/Hz at 1 MHz at ss, is met by 0.07 dB (-88.1 dBc/Hz at wire = 2 as well), which is far inside the error of the estimate. The power budget of 4.0 mW at tt leaves room for about 15 % more ring, worth about 0.6 dB.

At tt the flicker at 1 MHz comes mostly from the nmos devices of the two inverters (about -97.5 dBc/Hz each), and the white part is spread over all the ring devices.

## Attempts

1. The DCO sized for range alone (74 fins in the ring, one fin a unit) gave -85.0 dBc/Hz at 1 MHz at tt, with a flicker corner of 1.37 MHz and 1.16 mW.
2. The ring, the banks and the fixed units were made three times larger (222 fins, three fins a unit), which keeps the range and the fine gain and lowers L(f) by about 4.8 dB at 3.46 mW. This is the present design.
