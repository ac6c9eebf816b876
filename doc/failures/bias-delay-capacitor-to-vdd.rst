rdy lifted during a fast supply ramp
====================================

With the delay capacitors of rdy tied to vdd, a 1 us supply ramp carried both delay nodes
up with it before the resets had enough supply to act. rdy followed vdd to 0.48 V while
vdd was 0.49 V.

The delay capacitors now go to vss, so the ramp leaves the delay nodes at 0 V. The widest
device of the output inverter is the NMOS, which holds rdy down while the chain has
little supply. Once the core runs and vdd is above 0.5 V, rdy stays below 1 mV at tt and
ss_cold and below 0.4 mV at ff_hot until its edge.
