# Lock window centre

## First cut

The first cut of ld_window compared ref with tap8 directly. In tb/tdc_tt.sp at tt the in1 window ran from about 5 ps to 41 ps after the offset that reads 8 ones, so in1 was low at the set point and the lock detector would never have fired. tap8 rose 23.0 ps after ref at the set point (the tap buffer, the samplers' decision time and half a tap), so ref was given an extra four-stage delay cell of 23 ps.

## Samplers and varactor-loaded cells

The window's flops are now the TDC's strongarm sampler with a set-keeper latch, each fed by a delay cell's output and the cell's own inner node as its complement, and the cells are two varactor-loaded inverters (10 units a node). With the 23 ps centring cell kept (15 units a node), `measure_tdc` at tt put the centre of in1 22.8 ps before the set point, and with 6 units 12.5 ps before it. The centring cell moved the window the wrong way for the new TDC, whose tap8 edge at the set point now lies about as far after ref as ref's own input buffer in the window. The centring cell was removed and three units on r0 trim the centre. At tt the centre of in1 is then 0.46 ps after the set point, with dT = 18.0 ps and 2dT = 39.2 ps (`measure_tdc`, schematic, tt).

The part of the offset that comes from the samplers' decision time does not track the varactor-loaded cells exactly, so the loop bench prints the centre against the set point at every corner (`window_centre_ps`).
