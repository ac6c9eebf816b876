Gate pull-down held tripped behind the driver's bypass
=====================================================

With the gate driver in, out stayed about 90 mV above 0.3 V after in fell over its whole
range (``steps`` bench, tt, ss_cold and ff_hot, schematic), and the bench gave no figure
because out never settled. gm1's gate pull-down still pulled vgp1n directly. The 10 pF
capacitor across the nf-side feed carried each pull onto the driver's output, which
dropped from 0.84 to 0.44 V at tt, and each release back onto the gates. The gates' swing
moved the in well through gm1's gate-bulk capacitance, so the well sat 50 to 90 mV below
nf and the pull-down's pair stayed near its trip point from 500 us on.

The nf-side pull-down now pulls the driver's output, which outruns the driver's 2 uA, and
vgp1n follows through its bypass. The in-side gate is still pulled directly behind its
feed. At tt out then settles to 0.2997 V by 550 us, as before the driver. The falling
step settles in 234, 322 and 227 us at tt, ss_cold and ff_hot.
