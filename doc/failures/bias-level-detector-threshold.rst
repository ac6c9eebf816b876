Supply level detector threshold at ff_hot
=========================================

The supply level detector first compared three long PMOS in series, gates on vss, with a
single NMOS copy of the core current. At ff_hot the NMOS copy carried well above its
share at the high V_DS it sees once the detector trips, and the threshold rose to about
1.2 V, close to the 1.32 V supply.

The sink is now a three-device stack like the replica sinks, at 31 nA, and the pull-up
has eight devices. In the 1 ms ramp rdy rises at 1.00 V at tt, 0.96 V at ss_cold and
1.07 V at ff_hot, which includes the delays after the detector.
