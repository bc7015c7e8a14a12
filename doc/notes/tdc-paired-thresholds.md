# TDC thresholds in pairs with adjacent-tap samplers

The first cut of the TDC had a single inverter line and a StrongARM sampler per tap that compared tap k with tap k+1. In tb/tdc_tt.sp at tt it read only odd values (1, 3, 5 and so on). The thresholds came in pairs about 1 ps apart with 11 ps between pairs, and the largest step error was 0.84 taps.

The sampler does not decide at the crossing of its two inputs. Both inputs move through most of the swing during its evaluation, and the nmos input pair favours whichever input is high first. Along a single line the samplers alternate between a rising input that leads and a falling input that leads, so the error changed sign from tap to tap and pulled neighbouring thresholds together.

The line is now pseudo-differential. Two complementary inverter lines are held together by a back-to-back inverter pair at each tap, and each sampler compares the rising node of its own tap with the falling node of the same tap. Every sampler then sees the same pair of waveforms shifted in time, so the decision error is common to all taps and only moves the offset.
