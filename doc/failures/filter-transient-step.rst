Transient stops at the precharge release
========================================

The power-up transient stopped with "timestep too small" at node in, first when the
bias released the gate nets near 14 us and later at the rise of rdy near 100 us. Most
currents in the macro are a few nA, well below ngspice's default absolute current
tolerance of 1 pA per node, and the default truncation-error factor let the step grow
across the edges of the delay chain.

Every transient bench now runs with method=gear, reltol=1e-4, abstol=1e-15 and trtol=1.
With these, 18 power-ups over the three corners, three mismatch seeds and two input
levels all completed, against 2 to 6 failures for the other settings tried.

The fix is not complete. The start-up bench needed reltol=1e-5 for its 1 ms ramps, and in
the CI run one of the tester's 40 us code-change transients (ss_cold, 85 C, 1.08 V,
mismatch sample 4) still stopped at node in, so the offset rows read not measured there.

The start-up bench was run again at reltol=1e-4 to save CI time, since its twelve
transients take about 300 s each at 1e-5. The 1 ms ramp at tt stopped with "timestep too
small" at node in at 746 us, so the bench keeps reltol=1e-5.

The cost of abstol=1e-15 was found later: the start-up bench's transient at tt took 290 s
of CPU with it and 25 s with abstol=1e-14, 20 s with the default 1e-12, each with the same
figures to four digits; the time goes to iterations on nets whose currents are far below a
femtoampere. The power-up, start-up, steps, ripple, two-tone, THD and power benches now
run with abstol=1e-14 and the reltol, trtol and largest steps they had (the tester's
power-up keeps its 1 us largest step, ``doc/failures/tester-code-change.rst``). All
twelve start-up runs, the three steps, ripple and two-tone runs and the power and THD runs
at tt completed, and each figure is the one of the last sign-off run within 0.1 mV for the
junctions, 1 us for the settling times (190.4 us against 189.6 us for the 1 us ramp with
in high at tt) and 0.03 dB for the two tones, except ripple_shift at ss_cold, which moved
from 7.4 uV to 8.5 uV, within the transient's accuracy for a shift of a few microvolts.
The ADC sampling bench (``make adc``, outside CI) keeps abstol=1e-15 and its recorded
figures.
