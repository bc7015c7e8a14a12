# DCO code-line bounce

The first band drivers had one fin per 8 varactor units, while the fine drivers had one fin per unit. When a line is low its units are on, and the ring couples into the line through them. A line that is not stiff follows the ring a little, which lowers the effective capacitance of its units. The band units therefore weighed less than the fine units. At tt, band 31 at fine 0 ran 0.55 MHz below band 30 at fine 180, so one band step was about 179.5 fine codes instead of 180.

Every line driver now has one fin per varactor fin, fine and band alike, so every unit sees the same line impedance. With the 60 nm unit the dco bench measures the band step at the band holding 8.0 GHz as 180.03 fine codes at tt (band 24), 180.14 at ss (band 30) and 180.09 at ff (band 20).
