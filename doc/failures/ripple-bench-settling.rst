Ripple bench measured the power-up tail
=======================================

With the resized gm cells (fold leg halved, larger C1 and C2), out was still rising at 200
to 250 us after power-up, where the ripple bench took its quiet average. The bench read a
shift of 58 mV at tt that was the power-up's tail, not the ripple's. The ripple now starts
at 600 us, the quiet average is taken from 500 to 600 us and the loud one from 700 to
800 us, which gives 0.05 mV at tt, 0.02 mV at ss_cold and 0.17 mV at ff_hot. The time step
is 0.1 us, since the triangle's corners are breakpoints of its source.

Later the largest step went from 0.1 us to 1 us, since the breakpoints alone put a time
point on every corner of the triangle and the 600 us before the ripple needs no finer step
than the power-up. At every corner the shift and the largest junction biases are those of
the 0.1 us run within 0.1 uV and 0.02 mV (0.0621, 0.0084 and 0.2025 mV at tt, ss_cold and
ff_hot, against 0.0621, 0.0085 and 0.2025 mV in the CI run on commit 97a1a16), and a run
takes 72 s of CPU where it took 140 s.
