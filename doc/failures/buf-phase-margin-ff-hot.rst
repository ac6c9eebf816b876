Buffer phase margin short at ff_hot
===================================

After the buffer was resized for offset, its follower loop into the ADC's 500 Ohm and
2 pF had 57.9 degrees of phase margin at ff_hot against 60 (62.2 at tt, 67.8 at
ss_cold), with unity gain at 180 kHz. The mirror load had grown to two 2 um by 10 um
devices in series on each side, so its node carries about 0.65 pF of gate at 85 nA and
its pole sits near 180 kHz, right at the unity-gain frequency. The 1.5 pF Miller
capacitor and its 80 kOhm zero resistor were left from the smaller first stage.

The Miller capacitor is now 2.0 pF, which alone gave 64.1 degrees at ff_hot. The 2 pF
reservoir that was then added on out against the ADC's kick took 5 degrees back, so the
zero resistor is now 187 kOhm, which puts the zero near 600 kHz. The `buffer` bench gives
67.1 degrees at ff_hot, 71.7 at tt and 77.7 at ss_cold, with unity gain between 100 and
145 kHz, and the block bench gives at least 65.9 degrees at ff_hot with `in` at 0.3 V.
The mirror keeps its area, because its share of the offset would grow if it were
shortened.
