gm bench sweep with no operating point at its first point
=========================================================

After the offset resize, the gm block bench stopped at tt with the wells at 0.3 V: the
upward sweep of the forced output began at 0.1 V, ngspice found no operating point there
("timestep too small"), and every figure after it was lost.

The sweep now begins at 0.15 V. The lowest output at which the cell still has 64 dB is
0.19 V at tt and 0.16 V at ss_cold, so the swing figures keep their meaning.
