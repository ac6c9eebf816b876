Buffer phase margin short at ff_hot
===================================

After the buffer was resized for offset, its follower loop into the ADC's 500 Ohm and
2 pF had 57.9 degrees of phase margin at ff_hot against 60 (62.2 at tt, 67.8 at
ss_cold), with unity gain at 180 kHz. The mirror load had grown to two 2 um by 10 um
devices in series on each side, so its node carries about 0.65 pF of gate at 85 nA and
its pole sits near 180 kHz, right at the unity-gain frequency. The 1.5 pF Miller
capacitor and its 80 kOhm zero resistor were left from the smaller first stage.

The Miller capacitor is now 2.0 pF and the zero resistor 133 kOhm, which moves the zero
down to about 1 MHz. The `buffer` bench gives 68.3 degrees at ff_hot, 72.4 at tt and
77.6 at ss_cold, with unity gain between 100 and 145 kHz. The mirror keeps its area,
because its share of the offset would grow if it were shortened.
