Buffer sink reference rang at ss_cold
=====================================

After a 20 % step of ib the follower loop that holds the sink reference rang for two
cycles at ss_cold, and out moved by about 1 mV with it. Its only capacitor was a PMOS
gate to vdd, which at 1.08 V sees a V_SG of only 0.41 V and is no longer inverted, so the
loop lost its dominant pole.

An NMOS gate capacitor to vss now sits beside it. One of the two is inverted at every
corner, and the same step now settles with less than 10 % overshoot at ss_cold, tt and
ff_hot.
