Model cutoff without the gate nets
==================================

The first model built the biquad from the gm cells' bulk transconductance alone, with C1
and C2 from the imaginary part of the whole filter's node admittances at 10 kHz. At tt it
gave 9.00 kHz against 10.09 kHz on the transistors, 11 % low. Taking the cells' whole
responses, gates held at AC ground, and the node capacitances still left 6.3 %.

The node admittance of nf is not a capacitance plus gm2. Its real part falls from 0.966 uS
at 10 Hz to 0.799 uS at 10 kHz, and its capacitance rises from 9.4 pF to 12.0 pF, because
the gate nets follow the wells through the gate-bulk capacitance and the replicas with a
phase lag. A lagging gate turns part of the gate-bulk current into conductance, and on
gm1, whose two gates sit on separate nets, the gate transconductance (4.4 uS against
0.97 uS from the wells) carries the gate's signal to n1.

The model now takes every current into a cell's pins, wells included, for a volt on each
pin and on each gate, from the cell alone at its bias in the filter, and the gate nets'
transfer from the nodes from the whole filter's admittance runs. Only what the cells do not
explain is left to the nodes, and only as capacitance. The cutoff error at tt is 1.5 %.
The 35 nS left unexplained on nf comes from the bias block's replicas and level follower,
whose wells and gate sit on nf and which the model does not probe.
