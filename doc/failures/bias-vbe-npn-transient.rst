npn13G2 stops the bias bench's ramps
====================================

The V_BE reference first used a diode-connected npn13G2 at 100 nA. Its operating points
solved, but the bias bench's supply ramps stopped with "timestep too small" on the
transistor at ss_cold (95 us) and at ff_hot (632 us), with the kit's self-heating and with
selft=0 alike. A pnpMPA, whose collector is the substrate, makes the same diode to vss
with a plain Gummel-Poon model and runs through every ramp. Its V_EB at 100 nA is 0.797,
0.677 and 0.570 V at -40, 27 and 85 C, at all three corners within 2 mV, against 0.710,
0.604 and 0.508 V for the npn13G2.
