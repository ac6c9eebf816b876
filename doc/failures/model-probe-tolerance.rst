Model probes without an operating point
=======================================

The model's block runs copy each gm cell, the DAC and the buffer out of the filter and
bias them as the filter does. With the tester's tolerances (abstol 1e-15) and a servo that
nulled each cell's output current, the probes found no operating point: gmin stepping,
source stepping and the transient fallback all failed, and a single ``op`` took 40 to 120 s.
From zero, without nodesets, the buffer's compensation node left Newton a singular matrix.

The probes now start every inner net from its value in the filter's saved state, hold each
cell's inputs and output at their filter voltages with plain sources, and read the offset as
output current over gm, so that no servo is needed. With the default abstol each
operating point takes about 0.1 s. The DAC's code inverters take nodesets that follow the code
parameters, as the tester's deck does, so that a code change by ``alterparam`` and ``reset``
solves.
