Buffer gain short at ff_hot
===========================

The first complete heila_buf reached only 65.0 dB of open-loop gain at ff_hot with the
input at 0.3 V, against the 66 dB that the buffer needs. The kit's NMOS devices keep a
gds/ID of 0.55 to 0.66 per volt in weak inversion even at a length of 10 um, and the
output sink ran there, so it set the gain of the second stage. The fold nodes were also
stacked on the sink diode and fell to 0.14 V at ff_hot, where the folding sinks lose
output resistance too.

The output sink now runs in moderate inversion from its own diode (250 nA/um, gds/ID
0.27), and a 40 um long diode sets the cascode gates, which holds the fold nodes between
0.2 and 0.26 V at every corner. The bench tb/blocks/buf.sp now gives 73.2 dB at ff_hot
and 0.3 V, and 77.7 dB at tt.
