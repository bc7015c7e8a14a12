# ILFD injection through the footer alone

The first cut injected through a single footer under the pull-down of stage one, with its gate coupled from inj and biased from a diode-connected device. Its lock range was centred on twice the free-running frequency only near one bias. With the footer gate at 0.40 V the range at tt ran from 1.75 to 2.25 times the free-running frequency. At 0.43 V it ran from below 1.7 to about 2.05 times, so the centre had moved about 6% low for 34 mV of bias. At 0.40 V the half lock range fell to about 7% at ff, and the centre moved about 4% low at ss. That leaves little room once the specification's 3% and half a code step are taken off, and at ss the offset was about a third of the half range.

A header on the pull-up of the same stage was added, driven from inj through an inverter and biased at its own running average. At divide-by-2 both edges of n1 are then pulled the same way, and the lock range at tt grew to about 64% of its centre frequency. Its edges in absolute frequency hardly move with the bias, while the free-running frequency does, so the bias sets where twice the free-running frequency sits in the lock range. In the first cut a resistor set that bias. It now comes from a replica of the ring stage (see the note on the ILFD's replica bias), and the ilfd bench prints the offset of every code at every corner.

The footer-only figures come from exploratory runs on a parameterised copy of the block with a 0.1 grid in the input ratio. That copy was not kept.
