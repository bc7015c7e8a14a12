# Spur measurement: aliasing of high harmonics

## Symptom

The FFT spur of a trapezoid clock at 8 GHz, with ramps of 10% of the period and a phase modulation of 0.02 rad at 250 MHz (-40.0 dBc), read -39.59 dBc on the lower sideband and -39.61 dBc on the upper one. The edge method read -40.00 dBc on the same waveform, and a sine carrier with the same modulation read -40.00 dBc by both methods.

## Cause

The waveform was first resampled by point interpolation at 16.5 times the carrier (132 GHz). The 65th and 67th harmonics of the carrier then alias exactly onto the carrier. Their phase-modulation index is 65 and 67 times that of the fundamental, so their reference sidebands keep about the same absolute level as the fundamental's, and only the ramp's roll-off of the harmonic amplitude reduces them. With sharp-cornered ramps they added about 0.4 dB to the sidebands. Raising the sample rate moves the aliasing harmonics but does not remove them.

## Fix

Each uniform sample is now the mean of the linearly interpolated waveform over its own sample interval, which is exact for the piecewise-linear interpolant. The boxcar response puts a null at every multiple of the sample rate, so a harmonic that aliases onto the carrier is attenuated by about 30 dB or more. The same trapezoid now reads -40.00 and -40.01 dBc, and the two methods agree within 0.01 dB.

## Coverage

The unit tests compare both methods with the Bessel value on trapezoid clocks at -40 dBc and at the specification's -32 dBc limit, within 0.1 dB, and require the two methods to agree within 0.05 dB. Point sampling fails four of these checks. At -32 dBc its error is only 0.07 dB, because the index of the 65th harmonic (3.3 rad) is past the peak of the first Bessel function, so the -40 dBc case is the one that guards the fix.
