ADC kick forward-biased the buffer's out-side well
==================================================

With the first buffer, whose input devices had 20 um2 each, an ADC sampling transient at
tt with `in` at 0.9 V showed out dipping 254 mV each time the 2 pF capacitor, reset to
vdd/2, was switched onto out. The 500 Ohm and 2 pF settle in about 1 ns, long before the
buffer can answer, so the dip is set by charge sharing with out's own capacitance, which
was only about 0.4 pF. The pair's common source stayed up while its out-side well fell,
and that junction reached 418 mV against the 400 mV limit.

The input devices then grew to 800 um2 each for offset, and out carried about 1.6 pF,
most of it the out-side well and its channel. The `adc` bench, which switches the
capacitor with kit transmission gates at 20 kS/s, then gave at most 309 mV at tt,
359 mV at ss_cold and 213 mV at ff_hot. At the crossing of ss, -40 C and 1.32 V it still
failed: with `in` at 1.02 V the capacitor arrives 0.36 V away, out moved 206 mV, and the
junction reached 412 mV. The gate bias there also holds the resting source-well bias at
0.27 V instead of 0.1 V.

A 2 pF MIM reservoir now sits on out inside the buffer, which takes a third off every
kick, and the Miller zero moved down to keep the phase margin. The same crossing gives
362 mV with a 130 mV kick, and the `adc_junction` row holds the corners.
