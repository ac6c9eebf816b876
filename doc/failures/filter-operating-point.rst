Whole-filter operating point
============================

ngspice's operating point of the whole filter failed through gmin and source stepping and
then fell back to a transient operating point. That fallback ramps the circuit for a few
nanoseconds only, so it stopped with rdy low, the gate nets held at vss and the precharge
switches closed, and an .ac from there showed a cutoff of 94 kHz. A partial .nodeset did
not help, and a change of a single offset code defeated Newton even from the exact state
of the neighbouring code.

Every small-signal bench now starts from a real power-up. A 300 us supply-ramp transient
from zero (uic, so no operating point is solved first) writes its final state with
wrnodev, the bench checks that rdy is high in it, and the analysis deck loads that state as
.nodeset lines, from which Newton converges at once. A 200 us ramp was too short at
ss_cold, where rdy rises at about 170 us and the gate nets were still settling. The production tester's back end carries the
state to each new code by ramping the code pins over 2 us and settling for 40 us, and only
then solves the operating point. Any log that shows gmin stepping failing or a transient
operating point is rejected as a failed simulation. The transient benches start from zero
with uic for the same reason.
