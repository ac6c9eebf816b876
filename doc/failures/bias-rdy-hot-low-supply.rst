rdy stays low at ss, 85 C and 1.08 V
====================================

In the CI run, a power-up of the whole filter at ss, 85 C and 1.08 V ended with rdy still
low at 300 us, so the precharge switches held n1 and nf at in and the filter did not
run. The tester reached this condition from 27 C by DC sweeps of temperature, which
failed through source stepping, and its fallback power-up then found rdy low. Twelve
offset runs and one cutoff run gave no value there.

The timer was not the cause. The fallback power-up runs at the trimmed cutoff code, 14 at
ss, and at that code the supply level detector's sink (a replica sink stack at 31 nA at
the middle code) carried more than its stack of eight long PMOS could pass at 1.08 V and
85 C. supply_ok ended at 0.26 V, supply_low stayed high and held timer1 in reset, so hold
never fell. The same power-up at the middle code passed, with supply_ok at 0.68 V.

The detector's sink is now half as wide, 16 nA at the middle code. With the tap string
in the core, the offset bench at ss_cold, 85 C and 1.08 V powers up at code 12 and gives
its values. In the 1 ms ramp rdy now rises at a lower supply than the 0.96 V it rose at
before at ss_cold (see the bias bench's rdy_vdd_1ms).
