Gate nets lifted by their decoupling
====================================

The four 2 pF decoupling capacitors of the gate nets first went to vdd. During a 1 us
supply ramp they lifted vgp1 to vgpb with the supply before the hold devices were on, and
every pair's common source followed. The wells, held at in = 0.3 V by the precharge, then
saw up to 434 mV of forward bias (buffer pair) at 1.1 us, against the 400 mV limit.

The capacitors now go to vss. The same power-up gives at most 220 mV, and 197 mV on a
1 ms ramp with in at vdd - 0.3 V.
