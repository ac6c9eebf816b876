Ripple bench measured the power-up tail
=======================================

With the resized gm cells (fold leg halved, larger C1 and C2), out was still rising at 200
to 250 us after power-up, where the ripple bench took its quiet average. The bench read a
shift of 58 mV at tt that was the power-up's tail, not the ripple's. The ripple now starts
at 600 us, the quiet average is taken from 500 to 600 us and the loud one from 700 to
800 us, which gives 0.05 mV at tt, 0.02 mV at ss_cold and 0.17 mV at ff_hot. The time step
is 0.1 us, since the triangle's corners are breakpoints of its source.
