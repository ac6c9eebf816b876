Bias bench transient stops at hold release
==========================================

With the 16-tap cutoff string in the core, the bias bench's 1 us ramp at tt stopped at
8.2 us with "timestep too small" on core_gate, just as timer1 crossed the first delay
inverter's threshold, so the bench gave no value.

abstol=1e-15, which the power-up deck of the whole filter uses, let the ramp complete, but
set for the whole bench it broke the operating points of the code and level sweeps from
zero (step figures of 844790 % and a V_SW0 of -253 mV). The taps and the selector's inner
nodes had no capacitance at all. Their wire load estimate, 1 fF on each tap and 2 fF on
each selector node, lets the ramp complete with the bench's own options.
