Offset DAC carry error from switch leakage at 85 C
==================================================

The steering switches were first one size in every bit. At ff_hot each off switch leaked
about 1 pA through gate overlap tunnelling and each switch about 2 pA through its
junctions, an amount per bit and not per unit. At code 32 six such amounts reached trn and
one reached trp, so the differential current was -0.18 unit and the step from code 31 to
32 was 0.85 of a step, against 1.00 at tt.

Each switch now has one 0.3 um finger per unit of its bit, so its leakage scales with the
bit like the current does and only changes the DAC gain. At ff_hot code 32 gives 0.0007
unit and the 31 to 32 step is 1.0006 of a step. The leakage still raises the unit current
by 5.8 % at ff_hot.
