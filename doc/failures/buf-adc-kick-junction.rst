ADC kick forward-biased the buffer's out-side well
==================================================

With the first buffer, whose input devices had 20 um2 each, an ADC sampling transient at
tt with `in` at 0.9 V showed out dipping 254 mV each time the 2 pF capacitor, reset to
vdd/2, was switched onto out. The 500 Ohm and 2 pF settle in about 1 ns, long before the
buffer can answer, so the dip is set by charge sharing with out's own capacitance, which
was only about 0.4 pF. The pair's common source stayed up while its out-side well fell,
and that junction reached 418 mV against the 400 mV limit.

The buffer's input devices now have 800 um2 each for offset, and out carries about 1.6 pF,
most of it the out-side well and its channel, so the same kick moves out by 165 mV at tt.
No further change was needed. The `adc` bench, which switches the capacitor with kit
transmission gates at 20 kS/s, gives at most 309 mV at tt, 359 mV at ss_cold and 213 mV at
ff_hot over `in` at 0.3 V and vdd - 0.3 V, and the `adc_junction` row holds it. The margin
at ss_cold is the smallest because the gate bias there puts the resting source-well bias
at 0.27 to 0.32 V instead of 0.1 V.
