# TDC launch skew between the two lines

In the first pseudo-differential cut, one minimum inverter drove both launch paths (an inverter into line a, a pass gate into line b), and a back-to-back pair already held the two launch nodes. The pass gate side had to overpower that pair through the weak inverter, so the two lines started skewed. In tb/tdc_tt.sp at tt the first threshold step was 7.0 ps against a mean of 6.1 ps (0.14 taps of step error), and a falling start edge reached the first tap 30 ps later than a rising one, so the falling-edge pattern was shifted by five taps.

The launch inverter now has two fins and the launch nodes have no back-to-back pair, so the coupling starts at tap 1. Rising and falling start edges now cross each tap within 0.4 ps of each other, and the first step is within 0.05 ps of the others. The start input load rises from 0.12 fF to about 0.23 fF.
