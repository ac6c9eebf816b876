Bias sinks high at ff_hot
=========================

With one cascode on each sink, ib_gm1 came out 8 % above its typical share of the core
current at ff_hot, and the trim steps seen by the consumers shrank to 2.00 % at the
lowest code. The unit sinks run in weak inversion at 8.3 nA/um, and at ff_hot their V_GS, which the
stacked diode also sets as their V_DS, is only about 50 mV, short of saturation. An output
cascode with 0.7 V across it has a lower V_GS than the input cascode diode through its
DIBL, so every output unit saw a few mV more V_DS than the input unit and carried more.

A second cascode now holds each output's first cascode at the input's V_DS. ib_gm1 is
within 2.6 % of its typical share at ff_hot, and the smallest step of ib_gm1 is 2.16 %.
