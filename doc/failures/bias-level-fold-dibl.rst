Folded load of the V_SW0 amplifier
==================================

To keep the bulk-driven pair's drains low at ss_cold, its two drain currents were folded
through NMOS diodes and a PMOS mirror onto one output. The reference side's copy then sat
at 0.86 V of V_DS against its diode's 0.16 V and carried 47.7 nA against 31.6 nA, since
the lv NMOS at L 4 um still changes its current by about 0.5 /V. On a bulk-driven pair
with gm_b near 0.15 uS this was an offset of 70 mV at tt and 100 mV at ff_hot.

The amplifier is back to a plain mirror load whose output drives the shunt at about the
load's own V_GS, so the load and its copy see drain voltages within 60 mV (an offset of 3
to 10 mV). This reference is not in the macro.
