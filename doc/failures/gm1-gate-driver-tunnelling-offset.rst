Gate difference from driving gm1's nf-side gate directly
========================================================

The first gate driver held gm1's nf-side gate vgp1n on its output with no resistor, and fed
the in-side gate vgp1p from the same output through the 490 kOhm feed. The stopband met its
row with margin (-61.2 dB at ff_hot, ``ac`` bench, mid codes, schematic), but the two gates
no longer dropped alike. The in-side gate's tunnelling current, about 4 nA at ff_hot, fell
across its feed alone and left vgp1p 2.0 mV below vgp1n. gm1's gate-to-bulk gain ratio of
about three turns that into roughly 6 mV of input offset, which moves with temperature.

A 120 kOhm feed on the in-side gate cut the difference to 0.51 mV and the floor to
-57.9 dB, still an offset of more than a millivolt hot.

Each gate now has its own 490 kOhm feed from the driver's output again, so both drop
alike, and a 10 pF MIM capacitor across the nf-side feed holds vgp1n to the driver above
about 30 kHz. A 5 pF bypass gave -54.2 dB and halving the driver's current gave -53.7 dB,
so both were kept at the larger value.

The feeds also carry the gate pull-down's leakage. Once the nf side's pull-down moved to
the driver's output (see the note on the gate pull-down), the in-side pull-down's leakage
alone left vgp1p 2.0 mV below vgp1n at ff_hot. An off copy of it on vgp1n balances the two
feeds. The gates now differ by 8.7 uV at tt, 0.03 uV at ss_cold and 125 uV at ff_hot,
where the pull-down's gate sits a few mV above the copy's, and the floor is -60.5, -66.4
and -55.7 dB.
