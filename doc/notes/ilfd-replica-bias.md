# ILFD bias from a replica stage

## Failure

The first cut set the footer and header currents of stage one with 8.7 kOhm times rscale into a diode. At ss and ff the resistor alone moved the ILFD's free-running frequency against the DCO's by -1.8 to +3.0 bands, and at ss the top code locked only up to 7.65 GHz against the 8.24 GHz that the specification's 3 % beyond 8.0 GHz needs. The ring also used 40 nm devices and a 20 nm bank unit that the DCO no longer shares, so nothing made the ILFD's codes follow the DCO's bands over corners.

## Fix

Each bias current now comes from a device of the ring held fully on: a one-fin pull-up into a three-fin diode for the footer, and a one-fin pull-down into a three-fin diode for the header. The currents then follow the ring's own drive over process, supply and temperature, and no resistor sets a frequency. The gate resistors that hold each gate at its running average carry no DC current, so their spread moves only the averaging time. The ring is the DCO's inverter scaled to 8 fins, and its bank is the shared unit (see the note on the ILFD code step).

| diode fins | twice f_free at code 8, tt | lock range at code 8, tt | centre offset |
|---|---|---|---|
| 2 | 6.07 GHz | 3.95 to 7.28 GHz | +0.27 of the half range |
| 3 | 5.49 GHz | 3.85 to 7.42 GHz | -0.08 of the half range |

With two-fin diodes the footer and header starved stage one too little, so twice the free-running frequency sat a quarter of the half range above the lock centre. Three fins lower the bias and the free-running frequency, while the lock edges hardly move, and the centre offset falls to a few hundredths. These two runs stepped the input by 0.1 of the free-running frequency and give the last locked step as the edge, so each edge is known to about 3 %.

## Result

From the ilfd bench, every code at every corner (the ILFD driven by the DCO's output stage, schematic, runs of `make run-bench COMMAND=build/tb/ilfd` at each corner):

| corner | margin_pct | sar_margin_pct | map_error_bands (mean) | centre_offset | code 15 locks up to |
|---|---|---|---|---|---|
| tt | 27.8 | 27.9 | 0.92 (-0.74) | 0.04 | 13.2 GHz |
| ss | 28.2 | 28.7 | 1.08 (-0.82) | 0.08 | 10.4 GHz |
| ff | 29.4 | 29.4 | 0.53 (-0.22) | 0.04 | 16.0 GHz or more (the search stops there) |

The specification's divider_margin asks for 3 %, the design target at the SAR's code is 5 %, the map error must stay within 2 bands and the centre offset within a third of the half range. The map error leans the same way at every corner, because the DCO's fixed units changed after the ILFD was sized, so a map_offset of -1 would centre it. Cutting the ILFD's fixed units from 46 to about 42 would do the same in the block (an estimate from the fitted capacitances, not run).
