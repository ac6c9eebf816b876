rdy stays low at ss, 85 C and 1.08 V
====================================

In the CI run, a power-up of the whole filter at ss, 85 C and 1.08 V ended with rdy still
low at 300 us, so the precharge switches hold n1 and nf at in and the filter does not
run. The tester reached this condition from 27 C by DC sweeps of temperature, which
failed through source stepping, and its fallback power-up then found rdy low. Twelve
offset runs and one cutoff run give no value there.

The likely cause is the rdy timer: timer2 charges a 1.35 pF MIM from a 6 nA copy of the
core current while its reset device and the delay inverter leak, and hot at the slow
corner the leakage may outrun the charge. The same timer node sat at 0.045 V in DC in the
buffer bench at ff_hot with in at 0.3 V. This was not confirmed by a timer bench, and no
fix was made. It is open in ``signoff/pending`` as rdy_hot_low_supply.
