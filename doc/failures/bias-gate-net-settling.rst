rdy ahead of the gate nets
==========================

In the first complete block, rdy rose 10.5 us after a 1 us supply ramp while vgp1 to vgpb
were still charging, and they settled only after 69 us. Each gate net is held at vss at
power-up and then charged by its replica from the replica source. That source gave
200 nA, of which the replica sinks took 153 nA, so the four 2 pF nets charged from only
47 nA between them.

The replica source now gives 300 nA, and a second delay, released with the gate nets and
charged by a copy of the core current at the same length, holds rdy low. At tt the gate
nets settle within 5 mV after 51 us with nf at 0.6 V and 70 us with nf at 0.9 V, and rdy
rises at 98 us. At ss_cold the figures are 80, 92 and 165 us, at ff_hot 33, 51 and 75 us.
