# stab benches: a common-mode step set by .ic was not the step asked for

The first cm bench held both outputs 100 mV high with .ic in a reset operating point and released
reset at once. The first sample showed 26 mV, and then a slow tail; with the clock starting low the
first sample showed 129 mV.

Causes: with the clock high at t = 0 the Cs1 bottom plates floated in the operating point and dumped
common-mode charge in the first phi2; and the held outputs pulled VCM up through the reset switches,
so the loops chased a moving VCM for several microseconds.

Fix: the bench runs normally out of reset and then steps the charge on all four integrating caps
through small bench capacitors at the virtual grounds, late in a phi2, when everything has settled.
