Buffer tail conducted before its sinks at power-up
==================================================

At ss_cold with a 1 us supply ramp, the buffer's common source rose to the supply about
14 us after the ramp while its gate net was still held at vss, and the pair's source-well
junction reached 761 mV against the 400 mV limit (431 mV at 1.32 V and -40 C on the 1 ms
ramp). The tail was a copy of ib_buf and ran as soon as the bias did, while the folding
sinks waited about 11 us for the follower loop of their reference to charge a 1.4 pF MOS
capacitor. With no sink current the fold nodes rose to the common source, the pair lost
its drain-source voltage, and the tail pulled the common source up.

The sink reference is now a plain diode, a stack of twelve long NMOS devices in moderate
inversion, with no loop and no MOS capacitor. The tail is a PMOS copy of a current taken
from the sink gate, so it is zero until the sinks conduct and then stays at 0.8 of the
sink pair's current at every instant. The `startup` bench now prints each junction's
largest forward bias. On the buffer pair it gives 317 mV at ss_cold on both ramps with
`in` at 0.3 V (272 mV with `in` at vdd - 0.3 V), 207 mV at tt and 172 mV at ff_hot.
