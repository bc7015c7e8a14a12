# DCO tuning range

## Design

The DCO is a three-stage ring of minimum-length lvt devices (222 fins in the inverters, 333 in each NAND pull-down device) loaded by three kinds of the shared varactor unit on every ring node. A unit in the DCO is three fins of the `varactor` cell, which is nmos_lvt at 60 nm. The banks hold 85 fine units and 1,860 coarse units a node, switched by their code lines, and 165 fixed units a node have their line tied to VSS, so they are always on.

The long unit tunes by about 4 (91 aF on against 22.6 aF off for one fin over a rail-to-rail swing), which is more than the ring needs. The fixed units take up that excess. They lower the top of the range more than the bottom, so the range can be placed where the corners need it without changing the number of switched units, which the band step of 180 fine codes fixes. Because they are the same unit as the banks, they follow the banks over corners.

## Measured range

| corner | f_min (GHz) | f_max (GHz) | worst overlap (%) | band step (codes) | run |
|---|---|---|---|---|---|
| tt, 0.70 V, 25 C | 4.125 | 11.27 | 42.5 (bands 0, 1) | 180.04 | dco bench, schematic |
| ss, 0.665 V, 125 C | 3.552 | 8.685 | 42.6 (bands 0, 1) | 179.95 | dco bench, schematic |
| ff, 0.735 V, -40 C | 4.465 | 14.26 | 42.8 (bands 2, 3) | 180.05 | dco bench, schematic |

With every wire load doubled, the second band table of the same runs (the bench's `_wire2` figures) gave:

| corner | f_min (GHz) | f_max (GHz) | worst overlap (%) | run |
|---|---|---|---|---|
| tt | 4.123 | 11.26 | 42.8 (bands 0, 1) | dco bench, schematic, wire = 2 |
| ss | 3.551 | 8.679 | 42.6 (bands 0, 1) | dco bench, schematic, wire = 2 |
| ff | 4.464 | 14.26 | 42.9 (bands 0, 1) | dco bench, schematic, wire = 2 |

The doubled wire moves the ends of the range by less than 0.1 %, so the `_wire2` rows keep the margins of dco_low, dco_high and dco_overlap.

The specification needs 5.0 to 8.0 GHz at every corner. With 3 % kept beyond each end, f_min must be at most 4.85 GHz and f_max at least 8.24 GHz. The tight end is the top at ss (8.685 GHz, 5.4 % above 8.24 GHz, and 8.679 GHz at wire = 2), and the bottom at ff has 8 % to spare. The overlap row needs 15 %, and 255 fine codes over a step of 180 give 41.7 % where the period is exactly linear in the code. The design target of 40 % is met at every corner. An earlier version of the bench, which read the band ends before the ILFD had settled, gave 39.1 % at ss and 39.5 % at ff, and 37.8 % at ss with the wire doubled by hand (notes on the DCO bench, settling after a code step).

## Attempts

1. First cut: one fin of nmos_lvt at 20 nm a unit, a ring of 41 fins, 1,945 units a node. It ran 4.71 to 8.69 GHz at tt, 3.78 to 6.47 GHz at ss and 5.60 to 11.66 GHz at ff, so dco_high failed at ss and dco_low at ff. The 20 nm unit tunes by about 2.0, and the ring's own capacitance brings that to 1.85.
2. The 60 nm unit with the same 1,945 units a node and a ring of 74 fins ran 4.56 to 14.44 GHz at tt (a two-code deck, 2 ps maximum step). The ratio of 3.17 was ample, but the whole range sat too high and the coarse steps at the top were wasted.
3. The same with 187 fixed units a node ran 4.08 to 10.94 GHz at tt, 3.51 to 8.45 GHz at ss and 4.42 to 13.78 GHz at ff (same deck). This met both ends at every corner, with 2.6 % to spare at the ss top beyond the 3 %.
4. For phase noise the ring, the banks and the fixed units were made three times larger, and the fixed units were cut to 165 a node to raise the range by about 2.5 %, since the ss top was the tighter end. This is the design in the table above. Its DCO draws 3.46 mW at tt and 8.0 GHz against a budget of 4.0 mW.

The ring stays at minimum length, because its gate capacitance cannot be tuned, and the corner spread of the top of the range (0.77 of tt at ss) is set by the ring's drive, not by the units.
