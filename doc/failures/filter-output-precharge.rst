Output precharge fought the buffer
==================================

A third transmission gate held out at in while rdy was low, so that the buffer's inverting
well could not start below its common source. With the gate nets held at vss during the
first microseconds, the buffer's first stage was unbalanced and its output stage pushed
11.7 uA through that switch into in, which moved in by 130 mV through the 10 kOhm
source.

The output switch was removed. The buffer now starts from nf like the rest of the filter,
and the start-up bench at in = vdd - 0.3 V (project row startup_junction_high) keeps the
case that the switch was meant to cover.
