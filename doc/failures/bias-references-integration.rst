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

The 16-tap decoder is now in the macro, built as a tree of PMOS switches from vdd driven by
the pins and their inverters, so it adds no logic net. With the old references it runs
the whole trim and gives every offset and cutoff value at tt, ss_cold and ff_hot (codes
8, 12 and 3). The earlier decoder's failure is therefore not in the tap string itself.

The macro keeps the V_SG follower and the PTAT DAC current. A third revision of the
references, with a bulk-driven shunt regulator for V_SW0 and an amplifier that holds a
pnpMPA's V_EB across a twelvefold copy of the string, works on the bias bench and through
one offset run at ss_cold, but its whole-filter power-up at ss_cold still ends with gm1's
and gm3's cascode amplifiers recovering at 300 us. The cause is in the gm cell: its sink
bias takes about 90 us to charge the sink stacks, the fold nodes rise meanwhile and the
cascode amplifiers cut off, and with V_SW0 at 90 mV instead of 310 mV the common sources
have further to fall when they recover. A start-up current into the gm cell's vbn would
remove it. The rows that the references were made for (offset_drift, offset_tracking,
cutoff_high at ss_cold, startup_junction at ss_cold) stay open in ``signoff/pending``.
