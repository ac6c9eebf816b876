Transconductor phase lag from a large mirror
============================================

The PMOS mirror was first sized like the sinks, 240 um2 per device, to keep its mismatch
small. Its gate capacitance on the diode node put the mirror pole near 30 kHz, and the
cell's transconductance lagged by 9.5 degrees at 10 kHz, which would raise the filter's Q
and move its cutoff.

The mirror devices are now 16 um2 each. The lag at 10 kHz is 1.0 degree at tt and at most
1.2 degrees over corners, of which about 0.4 degree comes from the rest of the cell. The
price is mismatch, since the mirror now adds about 0.7 mV sigma to the cell's bulk-referred
offset.

The offset resize halved the fold leg to about 35 nA, which halved the mirror's share, and
the mirror grew to 32 um2 in a stack of four 1/8 um devices to bring it down further. The
lag at 10 kHz is now 3.6 degrees at tt (gm block bench), and the mirror adds 0.20 mV sigma.
