Buffer offset from the folding sinks
====================================

The first sizing gave a random input offset of 4.2 mV sigma over 20 mismatch samples at
tt, and a run with a 16 times larger input pair still gave 3.4 mV, so the load devices
carried most of it. Each folding sink carries 1.7 times the current of an input device
and its mismatch reaches the input through the small bulk transconductance, so a 150 um2
NMOS sink added about 2.3 mV on its own.

The sinks now have 600 um2 each and the sigma is 3.4 mV over 30 samples. The input pair
of the size its replica is matched to, 20 um2 per device, gives about 2.6 mV of that, so the remainder
cannot be removed inside the block.
