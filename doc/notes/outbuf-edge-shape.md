# outbuf: the spine average did not track the duty cycle

The duty detector compares the average of the spine with half the supply, so it measures the area under the waveform, while the duty cycle is taken at the 50 % crossings. With the last outbuf stage at 40 nmos and 48 pmos fins, the spine average corresponded to 0.37 % less duty than the crossings showed (tt, a spine replica as in tb/duty_det_tt.sp), and the first full detector run resolved 49.7 % correctly but called 50.3 % low. The error comes from the rising and falling edges having different shapes, and chopping cannot remove it because it is part of the signal. The pmos of the last stage is now 1.5 times the nmos (40 and 60 fins), which brings the two measures within 0.02 % at tt.

The last stage is now 80 and 120 fins, with the same ratio, so that it drives the spine at wire = 2 (notes on the wire = 2 miss of the DCC). The two measures were not compared again on the spine replica, and at ff the searched samples still settle up to 0.5 % below 50 %.
