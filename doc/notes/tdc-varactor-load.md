# TDC tap load: the shared varactor unit on a wide stage

## What failed

The first cut loaded each tap with eight nmos devices wired gate to VSS and drain on the tap. That load is the drain of an off device, which does not track the channel capacitance of the DCO's fine bank, so the loop gain moved to 0.84 of tt at ss and 1.28 at ff.

## Fix

Each tap now carries the shared unit (`varactor`, nmos_lvt at 60 nm) with its gate on the tap and its line on VSS, the same terminals as a fine bank unit on the ring. The unit is in inversion over the upper half of the swing, as a fine unit is at a code bit of 0.

A narrow stage cannot give a 6 ps tap that the units set. The stage's own drain and gate capacitance and the 0.15 fF of wire on every tap make up most of the load of a two-fin stage. The line was measured at tt with the couplers and a sampler's input on every tap, without the units and with them:

| line stage | coupler | tap without units (ps) | tap with units (ps) | share of the units |
|---|---|---|---|---|
| 2 fins | 1 fin | 5.16 | 6.68 (2 units) | 23 % |
| 4 fins | 1 fin | 3.74 | 6.65 (8 units) | 44 % |
| 8 fins | 1 fin | 3.07 | 5.92 (16 units) | 48 % |
| 8 fins | 2 fins | 3.44 | 6.35 (16 units) | 46 % |

The stage is eight fins wide with two-fin couplers and 15 units a tap, so about half of the tap delay comes from the units. Going wider gains little, because the stage's own capacitance grows with its drive. A line of non-inverting taps (two inverters a tap) cannot reach 6 ps at all on this kit: two one-fin inverters give 9.8 ps and two two-fin inverters 7.3 ps before any unit is added.

Tap 8 drives the tap8 buffer (and b8 its dummy), which is worth about one unit, so it carries 14 units.

## Result

`measure_tdc` (the refbuf, tdc and ld_window deck of the loop bench) gives at tt a step of 6.27 ps and a set point of 29.6 ps (ref_in after div at a reading of 8). The step at ss and ff comes from the loop bench at those corners.
