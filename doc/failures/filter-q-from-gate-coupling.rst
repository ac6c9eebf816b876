Filter Q raised by the gate nets
================================

The first whole filter peaked by 0.46 dB near 9 kHz, a Q of about 0.86 where the design
asks for 0.71. The transconductances from the operating point (gm1 = gm2 = 0.89 uS,
gm3 = 0.41 uS) gave a Q of 0.69, so the cells alone did not explain it.

Each gate net follows nf through its replica, and each well has about 0.5 pF of gate-bulk
capacitance to its gate net. Node n1 therefore sees a capacitive current driven by nf,
which cancels part of the damping that gm3 provides. The 150 kHz prefilter adds a smaller
share of the same kind through gm1's well.

gm3 now runs at 7/12 of gm1's bias current instead of 5/12, set by the unit count of the
ib_gm3 mirror in heila_bias, which brings the response back to Butterworth within
0.04 dB at 5 kHz after trim (cutoff bench at tt). The replica sink of vgp3 was scaled with
it.
