Longer gate-net hold stops the power-up
=======================================

At ss_cold the gm cells' sink bias (vbn) needs about 90 us to charge the 1960 um2 sink
stacks, and the pair's current meanwhile drives the fold nodes up, the cascode amplifiers
cut off and the common sources rise to vdd. They recover only as the sinks outrun the
tail, which with a V_SW0 of 90 mV took longer than the 300 us power-up. To keep the
gate nets at vss until the sinks run, timer1 was slowed from 6 us to about 105 us at
ss_cold (a 6 nA copy into 0.9 pF) and timer2 shortened to 40 us.

It did not help and broke the power-up. The common sources still rose to 0.78 V with the
gate nets held at 30 mV, because the cascodes cut off whatever the gate bias, and the
whole-filter transient at ss_cold stopped at 103 us with "timestep too small" while
timer1 ramped slowly through the first delay inverter. Both timers keep their first
values. The slow start is in the gm cell's own bias and needs a change there, for example
a start-up current into vbn.
