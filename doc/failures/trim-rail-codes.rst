Trim refused rail codes at the passive crossings
================================================

The production trim was run on the whole filter (schematic, mismatch off) at 27 C and
1.2 V with rppd and cap_cmim against the transistors. Both dice failed, although each was
within 3 % of 10 kHz at the code where its search ended.

.. list-table::
   :header-rows: 1

   * - Die
     - Gain at 10 kHz, os 32 or 33
     - Outcome
     - -3 dB point there
   * - ss, bcs passives
     - fc 8 -1.384, fc 4 -2.028, fc 1 -2.593, fc 0 -2.796 dB
     - cutoff search ended on rail code 0
     - 2.26 % high
   * - ff, wcs passives
     - fc 8 -5.059, fc 12 -3.746, fc 14 -3.151, fc 15 -2.874 dB
     - cutoff search ended on rail code 15
     - 1.82 % high

Cause
-----

Both searches rejected the die whenever the nearer of the two codes beside the crossing
was a rail code. On the ff die -3.01 dB lies between fc 14 and fc 15, and fc 15 is nearer
by 0.004 dB, so the last half step at each end of the range was lost. The offset search
did the same at os 0 and 63.

The ss die needs a code below 0. Its gain at fc 0 is 0.214 dB from -3.01 dB, 1.05 times
the 0.203 dB step to fc 1, because the 16 binary codes span a cutoff ratio of only 1.52
(steps of 2.3 to 3.5 % at tt) against about 1.53 between the two dice.

The sign-off corners pair slow transistors with slow passives and fast with fast, where
the dice land on fc 13 and fc 1, and the crossing record had run only the trim step bench
at the passive crossings. That bench checks the size of a step, not whether the search
reaches 10 kHz.

Fix
---

A rail code is now kept when its reading lies within half a step of the target, which
covers every die whose target lies between the rail code and its neighbour. A cutoff rail
code is also kept when its gain puts the cutoff of a Butterworth response within 3 % of
10 kHz, which trims the ss die on fc 0 with 2.55 % by that estimate. The row
cutoff_trim_found_passives of ``tb/crossings.toml`` runs the trim at both crossings and
is part of ``make crossings``.

The trim script's known answers at 31.6 and -30.6 code steps of raw offset, which ended
in a rail failure before, are now trimmed on os 0 and os 63. Failures stay at 32.6 and
-31.6 steps, and at cutoffs 0.95 of a step or more beyond a rail.

Attempt with a wider string
---------------------------

The cutoff string was resized for a span of 1.65 about 10 kHz (segments of 3.52 kOhm
times 2^i, a fixed part of four 18.15 kOhm pieces, switches of 2.1 to 16.8 um). The
largest step became 4.46 % at tt, 4.41 % at ss_cold, 4.34 % at ff_hot and 4.60 % at
ss_cold_high, and the two dice were trimmed inside the range, on fc 1 (1.15 %) and fc 14
(0.17 %). At ss_cold the cutoff rows were unchanged or better (cutoff_high 54.6 %,
butterworth_5k 0.260 dB, cutoff_corners 6.82 %), and the start-up bench at ff_hot met its
rows.

The bias block bench then lost its figures at ff_hot. Its 1 ms power-up stopped with
"timestep too small" at xbias.core_gate at 0.599 ms, near 0.79 V of the supply, where
hold rises and pulls the gate nets to vss. Run with abstol 1e-14 and trtol 1, as the
filter's power-up is, the bench's transients completed at the three corners and the four
crossings, but at ss_cold_high its first operating point fell into the core's
zero-current state. In a stand-alone 1 ms ramp at ff_hot the stop came and went as the
fixed resistor was changed by 0.3 %. Five of eight lengths from 69.6 to 71 um stopped at
the bench's reltol of 1e-4, and with the start-up bench's reltol 1e-5, abstol 1e-14 and
trtol 1 none of eight stopped at ff_hot and one did at ss_cold_high. The bench sits on an
edge that any change of the string can cross.
bias_inversion is a met row, so the string was left as it is. A wider span waits for a
bias bench that starts its operating points from a power-up state.
