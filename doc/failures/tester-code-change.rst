Tester readings cost a netlist load each
========================================

The ngspice back end of the tester keeps one session for a die, but every change of a
trim code still costs about 1 s, because the code is applied by ``alterparam`` and
``reset``, which expands the whole netlist again (0.8 s of subcircuit and parameter
expansion for the kit's devices, 0.5 s of parsing). The operating point itself takes
0.2 s. An offset run therefore took 36 to 43 s on one core with the resized cells: a 15
to 19 s power-up, 12 to 14 trim readings and four readings at the row's conditions.

Cheaper code changes were tried at tt with mismatch sample 3, and each failed:

- Code pins as plain sources changed by ``alter``, then ``op``. The operating point is
  solved from scratch with the deck's nodesets, and the DAC's stack nodes and the code
  inverters' outputs keep the nodesets of the power-up code. Newton, gmin stepping and
  source stepping all failed at the first new code.
- The same with no nodesets on the code inverters' outputs, or none on the DAC at all.
  The operating point failed even at the power-up code.
- A DC sweep that walks the code pins from the power-up code to the new one in 4 or 10
  steps. The points with a pin near mid-supply fell into gmin stepping, which took more
  than a minute for one code.
- The power-up transient followed by ``op`` in the same circuit. ngspice starts every
  ``op`` from its junction defaults, not from the last solution, and ended in the
  all-off state.

Conditions, unlike codes, have no logic in their path. The tester reaches a row's supply,
input level and temperature by DC sweeps of the supply source, the input source and
``temp`` in small steps from the present solution, then reloads the die with nodesets
from the sweep's last point. This replaced a second power-up transient (10 to 15 s) by
2 to 6 s, and gave the same offset within 0.1 uV at -40 C and 85 C.

A shorter power-up with reltol=1e-3 stopped with "timestep too small" at node ``in`` on
mismatch sample 2, so the power-up keeps reltol=1e-4 and 300 us.

Three more ways to cheaper readings were tried on the tt die of the offset bench and failed:

- All 64 offset codes in one DC sweep of a control source, the code pins decoded from it by
  B sources, so that each point starts from the code before it. Newton failed at the step
  from code 43 to 44, where three pins flip at once, and the fallback of gmin and source
  stepping ran for minutes.
- A power-up that stops when rdy rises (105 us at tt) instead of at 300 us, which saves
  about a third of its iterations. The operating point from that state failed through
  source stepping.
- A looser transient: trtol=3 or 7 in place of 1, and trtol=7 with the input source ramped
  with the supply, stop with "timestep too small" at node ``in`` at the release of the gate
  nets (14 us), where the hold node falls by 1.2 V in about 10 ns. A larger maximum step
  (5 us) saves 5 % of the iterations only.

What did shorten the run is fewer readings. The trim's searches start from a line through
two readings instead of a binary search, an operating point already read at the same codes
and conditions is not read again, and one AC run gives both the reference tone and the
10 kHz tone. An offset run now changes codes 8 times where it changed them 13 times, with
the same codes and figures at tt.

With the drawn gm cell and DAC extracted, most operating points at a new code needed gmin
stepping, and one failed through source stepping. Newton's limit is now 400 iterations
and an operating point that true gmin stepping completes is accepted, since it is a
converged solution that the logic and supply checks still judge. Even so an offset run
on the extracted core took about 4 minutes, so the whole-filter benches run on the
schematic, and the extracted core is judged by its own configuration.

Once more, the code pins were driven by linear controlled sources from one swept control
voltage, so that a single DC sweep carries the die from the loaded code to the next with
every step starting from the point before it. A direct step of two pins failed Newton,
and a ramp in 20 steps fell into gmin stepping at every point between 45 % and 85 % of the
pins' swing, 45 s and more for one code. A code change therefore still cost an expansion
of the netlist, 1.2 s of the 36 s of an offset run, until the clamps below.

What worked
-----------

The code inverters' outputs are no longer nodesets. Each is tied to its code's level by a
behavioural conductance, ``i = v(ctl) * 1 mS * (v(net) - bit * v(vdd))``, whose scale
``ctl`` is a plain source. A code change alters the ten pin sources and the clamp bits,
and a reading is a DC sweep of ``ctl`` from 1 to 0: the first point is solved from the
deck's analog nodesets with the logic held where the code puts it, and the second starts
from the first with the clamps carrying no current, so that the reading is of the die
alone. No netlist is expanded again. On the tt die at 27 C and 1.2 V (codes 31, 0, 63 and
cutoff codes 3 and 13) each change took 22 to 34 Newton iterations, and the offsets agreed
with the ``alterparam`` and ``reset`` path within 0.14 uV. The ``.ac`` readings solve
their own operating point with the clamps at ``ctl = 1``; at the 100 Hz and 10 kHz tones
their gains agreed with the old path to the six digits printed (1e-5 dB).

A supply and a temperature change now share one DC sweep of ``temp``, with the supply
following a line in ``temper`` through a behavioural source in series with it, so a row's
conditions cost one reload rather than two. A sweep of ``temp`` after ``alter`` of the
supply, without a reload, failed at every point, since its first point is solved from the
nodesets of the old supply; the reload from the sweep's last point stays.

The power-up transient runs with abstol 1e-14 in place of 1e-15. Over 105 power-ups (three
corners, mismatch off and samples 1 to 20, at 27 C and 1.2 V and at each corner's own
conditions) every one ended with rdy high, as with the old settings, in 3740 Newton
iterations on average; the old settings took 4740 on average over 45 of them. A largest
step of 5 us in place of 1 us saved another tenth, but the power-up of ss_cold's mismatch
sample 15 at 27 C then stopped with "timestep too small" at node ``in`` at 149 us, as it
did not with 1 us, so the step stays 1 us. trtol=3 and
trtol=7 with abstol 1e-14 stopped with "timestep too small" in 15 and 46 of the same 105
power-ups, so trtol stays 1.

With the three changes (and the 5 us step) the offset run at tt (85 C, 1.08 V) took 17 s
where it took 33 s, with the same codes and figures within 0.1 uV. At ss_cold (85 C,
1.32 V, mismatch off and samples 1 to 4), at ff_hot (-40 C, 1.08 V, the same samples) and in
the cutoff bench's seven runs at ss_cold, every code and figure was the old one within
0.1 uV or 0.0001 dB. With the 1 us step the run at tt, mismatch sample 1, -40 C and 1.08 V
takes 23 to 26 s against 36 s. CI took 27 minutes and 11,032 CPU seconds on commit
97a1a16, and 23 minutes and 9,465 CPU seconds on commit 931a756 (9,288 on f9f5a91) with the ripple
bench's longer steps, where it took 64 minutes and 25,482.

The readings themselves (``READ_OPTIONS``) run at abstol 1e-12 in place of 1e-15: at ff_hot,
-40 C and 1.32 V a current in the supply detector does not settle below ten femtoamperes,
and the readings on the tt die agree within 0.3 uV from 1e-15 to 1e-12
(``doc/failures/bias-rdy-hot-low-supply.rst``).
