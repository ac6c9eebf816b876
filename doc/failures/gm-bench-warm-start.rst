gm bench warm start fails with the sink-leg tail
================================================

The gm block bench was sped up by solving its offset shares on one cell from nodesets of
its own first operating point. With the gm cell whose tail comes from its sink leg, the
bench's operating point failed at ss_cold ("Transient op failed, timestep too small"), so
gm_gain gave no value there. The gm bench keeps its earlier form, which gives 86.4 dB at
ss_cold. The buffer bench keeps the faster form, whose rows are unchanged at every corner.
