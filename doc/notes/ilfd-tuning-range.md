# ILFD code step against the DCO bands

The first bank used varactor units of nmos_lvt at 40 nm, 20 fins a node for the LSB, to reach a wide range while the lock range was still narrow. Its codes spanned 2.03 to 4.91 GHz at tt, so a code step grew from 4% at code 0 to 10% at code 15, three to five DCO band steps instead of two. Against the DCO band table at fine code 128, the offset in band = 2 code + offset then drifted by about 18 bands across the codes, far beyond the 2 bands that the loss-of-lock rule allows.

With the wider lock range of the complementary injection the range is no longer the limit, so the bank uses the DCO's own unit, one fin of nmos_lvt at 20 nm, with 25 units a node for the LSB. The codes span 2.32 to 4.11 GHz at tt (tb/ilfd_tt.sp), and the offset stays between -1.85 and -0.46 bands over all 16 codes, so a map offset of -1 puts every code within one band of its DCO band at tt. The DCO band table is the one in the DCO run folder at the time, from its current netlist, and will have to be compared again when the DCO is final.
