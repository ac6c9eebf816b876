rdy stays low at ss, 85 C and 1.08 V
====================================

In the CI run, a power-up of the whole filter at ss, 85 C and 1.08 V ended with rdy still
low at 300 us in some mismatch samples, so the precharge switches held n1 and nf at in and
the filter did not run. The tester reaches this condition from 27 C by DC sweeps of
temperature, which fail through source stepping there, and its fallback power-up then
found rdy low. Five to twelve of the twenty offset runs at that condition gave no value.

The timer was not the cause. The fallback power-up runs at the trimmed cutoff code, 13 or
14 at ss, and at that code the supply level detector's sink (a replica sink stack at 31 nA
at the middle code) carried more than its stack of eight long PMOS could pass at 1.08 V and
85 C. supply_ok ended at 0.26 V, supply_low stayed high and held timer1 in reset, so hold
never fell. The same power-up at the middle code passed, with supply_ok at 0.68 V.

The detector's sink was made half as wide, 16 nA at the middle code. The offset bench at
ss_cold, 85 C and 1.08 V then gave its values in all twenty samples and in the run
without mismatch (`signoff sim signoff/heila.toml offset --corner ss_cold --at temp=85
--at vdd=1.08`). In a 1 ms ramp rdy rose at 0.82 V at ss_cold (bias bench,
rdy_vdd_1ms), and the start-up, cutoff, bias and two-tone benches at every corner gave the
same figures as before within 0.3 dB.

The change was taken out again. In the CI run with it, the dcgain bench's power-up at
ss_cold with mismatch sample 18 stopped with "timestep too small" at node in at 21.6 us,
near the release of the gate nets, and an offset run at ff_hot, -40 C and 1.32 V with
sample 2 found no operating point at offset code 0 and failed source stepping in its
second power-up. dc_gain is a met row, so the detector keeps its 31 nA sink until the
power-up transient is robust against such shifts, and the item stays open as
rdy_hot_low_supply.

The same change was tried again with the tester that changes codes through clamps and walks
supply and temperature in one sweep, and with the power-up at abstol 1e-14
(``doc/failures/tester-code-change.rst``). The offset bench at ss_cold, 85 C and 1.08 V
gave its values in all twenty samples and the run without mismatch (worst trimmed offset
2.83 mV, sample 11), the dcgain bench at ss_cold met dc_gain in all twenty samples, and
the bias and start-up benches met their rows at every corner. The offset run at ff_hot,
-40 C and 1.32 V with sample 2 again failed: its trim ends on cutoff code 0, the reading
at offset code 0 and cutoff code 8 fails source stepping, and so does the operating point
after a fresh power-up at those codes and conditions. Without the change that run gives
its value.

That operating point is not out of reach: the power-up state there differs from a 600 us
power-up by at most 0.27 mV, and from it Newton converges in 15 iterations with abstol
1e-12, but not with 1e-14 or 1e-15, where dynamic and true gmin stepping and source
stepping all fail. Some current in the detector's PMOS stack at -40 C does not settle below
ten femtoamperes. On the tt die, six readings (offset codes 32, 31, 0 and 63, cutoff codes
3, 8 and 13) agree within 0.3 uV between abstol 1e-15, 1e-14, 1e-13 and 1e-12, which is a
seven-hundredth of a code step. The tester's readings therefore run at abstol 1e-12, and
the detector's sink is 16 nA again; the run at ff_hot, -40 C and 1.32 V with sample 2 then
gives its value.
In the CI run on commit 97a1a16 every one of the offset bench's 252 runs gave its value,
dc_gain held at every corner with its 20 samples, and every other met row stayed met.
