Tester readings cost a netlist load each
========================================

The ngspice back end of the tester keeps one session for a die, but every change of a
trim code still costs about 1 s, because the code is applied by ``alterparam`` and
``reset``, which expands the whole netlist again (0.8 s of subcircuit and parameter
expansion for the kit's devices, 0.5 s of parsing). The operating point itself takes
0.2 s. An offset run therefore takes 36 to 43 s on one core with the resized cells: a 15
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

With the drawn gm cell and DAC extracted, most operating points at a new code needed gmin
stepping, and one failed through source stepping. Newton's limit is now 400 iterations
and an operating point that true gmin stepping completes is accepted, since it is a
converged solution that the logic and supply checks still judge. Even so an offset run
on the extracted core took about 4 minutes, so the whole-filter benches run on the
schematic, and the extracted core is judged by its own configuration.
