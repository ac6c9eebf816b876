Gate driver loop bench read the filter's own loop
=================================================

The first loop-gain bench of gm1's gate driver broke the loop only at the driver's
feedback gates and printed a phase margin of 449 to 450 degrees at tt (``gateloop`` bench,
whole macro at its powered-up state, schematic). The driver's input, vgp1, follows nf
through the gm1 replica, and the driven gates reach nf through gm1, so the return ratio
also held a slow loop through the filter. Between 4 and 40 kHz its magnitude peaked at
50 dB and its phase swung by more than 180 degrees from one point to the next, so the
unwrapped phase gained a whole turn before the 3 MHz crossing.

The bench now also holds the driver's input gates at vgp1's operating point with an ideal
source, so it reads the driver's own loop on its real gate nets. The filter's loop is the
one the ac and step benches already cover. At tt the driver's loop has 28 dB of DC gain
with 1 um input devices and crosses at 2.7 to 3.1 MHz with 90 degrees of margin at every
input level.
