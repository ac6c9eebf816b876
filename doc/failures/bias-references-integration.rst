New bias references stall the whole filter at ss_cold
=====================================================

A revision of ``heila_bias`` (on the ``bias`` branch, not in the macro) replaces the
replica source level, a V_SG follower, by a flat V_SW0 of 85 to 97 mV from an amplifier
over a copy of the cutoff string, feeds the offset DAC from 41 % U_T ln 8 / R and 59 %
V_EB / R of a pnpMPA, and decodes the four cutoff pins to 16 taps of a geometric string
(steps of 4.5 to 4.6 %, span 1.91 to 1.95). Its block benches meet their rows at every
corner, except the DAC's tracking of the raw offset at ff_hot (7.0 % against 5 %).

In the whole filter, with the resized gm cells and buffer, it fails in two ways:

- At ss_cold the power-up transient ends at 300 us with gm3's mirror and cascode nodes
  still 100 to 180 mV from their final values, so the operating points of the ac and
  other deck benches do not converge from the saved state. A 900 us power-up took 190 s.
- A change of the cutoff code moves every bias current by 4.5 % a step, and the tester's
  operating point at the new code, started from the power-up code's nodesets, fails even
  through source stepping at ss_cold. The 16-tap decoder alone, with the old references,
  fails the same way.

The macro keeps the V_SG follower, the PTAT DAC current and the binary cutoff switches
until the power-up settles in its own time at ss_cold and the tester can reach a new
cutoff code, for example through a short transient from the last solution. The rows that
the revision was made for (offset_drift, offset_tracking, cutoff_high, cutoff_trim_found,
startup_junction at ss_cold) stay open in ``signoff/pending``.

A second revision built the flat V_SW0 from a bulk-driven shunt regulator over a copy of the
code-switched string (86 to 102 mV over corners, temperature and nf) and the DAC current
from a pnpMPA's V_EB held across a 12 times copy of the string (-4.8 to +2.4 % over
temperature), with loop phase margins of 88 to 115 degrees. In the whole filter at ss_cold
the tester's operating point after a cutoff code change from 8 to 11 still failed, also
after a fresh power-up, and the gm cells' sink bias took about 90 us to charge. It stays
out of the macro.
