Flat references do not converge reliably at ss_cold
===================================================

The flat references of commit 60378ac work on their own benches, and the commit after it
with this note takes them out of the macro again. V_SW0 is the drop of a flat current (a
third of the core current and 0.9 of the V_BE current) over a copy of the core string, held
above nf by a bulk-driven shunt regulator, and the DAC current is 10 nA of the core current plus 1/40 of the V_BE current,
which an amplifier makes by holding a pnpMPA's V_EB across a twelvefold copy of the string.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| V_SW0, -40 to 85 C, 1.08 and 1.32 V, nf 0.3 V to vdd - 0.3 V | 86.4 to 92.1 mV | 86.1 to 102.1 mV | 86.5 to 91.1 mV |
| DAC current change from 27 C, at -40 and 85 C | -1.9 and +0.5 % | -4.8 and +2.4 % | +1.2 and -0.9 % |
| supply current of the block at the middle code | 4.31 uA | 3.63 uA | 5.27 uA |
| V_BE loop gain, unity, margin | 54.8 dB, 2.24 MHz, 94 deg | 57.3 dB, 2.95 MHz, 97 deg | 52.8 dB, 1.79 MHz, 88 deg |
| V_SW0 loop gain, unity, margin | 45.2 dB, 113 kHz, 103 deg | 45.8 dB, 124 kHz, 115 deg | 44.6 dB, 115 kHz, 92 deg |

V_SW0 reaches 101 to 102 mV only at ss_cold with nf at 0.3 V, where the amplifier pair's
drains leave it less than 0.1 V of V_SD. The V_SW0 and DAC figures are from the bias bench's
temperature and supply sweep, the loop figures from the biasloop bench, both on the
schematic at each corner. At tt the bias bench's 1 ms ramp stopped at 621 us with "timestep
too small" on supply_ok, so that run gave no row value. The a and b of the DAC current
were fitted for a flat voltage over the string, not yet to the raw offset with mismatch.

In the whole filter it fails, and the macro keeps the references of before:

- The operating point of the bias block from zero fails at ss_cold (gmin and source
  stepping end in NaN), while a DC sweep of the supply from 1.2 V down to 1.08 V finds it.
  Removing any one of the three tap selectors, or either compensation capacitor, makes it
  converge, and so did the version without the start-up boost, so the failure is
  numerical and depends on the netlist.
- At ss_cold and 27 C, 1.2 V, the tester's operating point after a cutoff code change
  from 8 to 11 fails from the power-up state, and fails again after a fresh power-up at
  code 11. An earlier version of the same references passed that step and one whole
  offset run at ss_cold, -40 C, 1.08 V (drift 0.003 mV, DAC half range 8.63 mV).
- Without help the gm cells' cascode amplifiers were still recovering at 300 us at
  ss_cold. Adding twice each gm cell's reference current until rdy settles them (the
  largest node moves 38 mV in the last 50 us), but the boost switches load delay2_first
  so that rdy rises during the 1 us ramp at ss_cold in the bias bench.

The next steps are a convergence aid that does not depend on the netlist's order, for
example a smaller set of selectors (a two-bit selector on the V_SW0 string gives V_SW0
within 6 %), the boost driven from its own inverter, and a start-up current in the gm
cell's sink bias instead of the boost.
