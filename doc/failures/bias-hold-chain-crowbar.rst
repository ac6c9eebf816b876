Crowbar current in the hold chain
=================================

During the 1 ms supply ramp the block drew a peak of 22 uA at tt. The first delay node
waited near the trip point of its inverter while the supply level detector released its
reset, and the minimum-length inverters after it conducted from vdd to vss.

Those inverters now have 0.5 to 1 um long devices. The peak in the 1 ms ramp is 7 uA at
tt and 16 uA at ff_hot, and the static supply current is unchanged.
