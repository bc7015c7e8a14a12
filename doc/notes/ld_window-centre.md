# Lock window centred on the tap8 edge instead of the set point

The first cut of ld_window compared ref with tap8 directly. In tb/tdc_tt.sp at tt the in1 window ran from about 5 ps to 41 ps after the offset that reads 8 ones, so in1 was low at the set point and the lock detector would never have fired.

tap8 leaves the TDC through a two-inverter buffer of about 14 ps. The TDC samplers decide about 12 ps after the 50% crossing of stop, and the middle of the 8-ones range lies half a tap beyond tap 8, so at the set point tap 8 itself crosses about 9 ps after stop. tap8 therefore rises 23.0 ps after ref (measured in a run of tb/tdc_tt.sp at the set point).

ref now passes an extra delay cell before the dT and 2dT cells. Its varactor count is trimmed so that both windows are centred where ref leads tap8 by 23.0 ps (tb/ld_window_tt.sp). The cell uses the same stage as the dT cells, but the part of the offset that comes from the samplers will not track it exactly over corners, so the centre should be checked again at ss and ff.
