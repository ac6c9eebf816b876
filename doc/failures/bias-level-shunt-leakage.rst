Replica source shunt leaks at ff_hot
====================================

In the flat V_SW0 reference, a bulk-driven amplifier compares a tap of a copy of the core
string, which carries the flat current below replica_source, with nf, and an NMOS shunts
replica_source to vss. The first shunt was twelve load widths (96 um by 4 um) and the
source of replica_source a fixed 1.6 uA copy of the core current. At ff_hot its current
at the amplifier's lowest output (18 mV) was still 750 nA, more than the source left over,
and V_SW0 fell to -17 mV at nf = 0.6 V and -133 mV at the top of the range.

The source is now a core copy for the replicas and a margin, plus a copy of the V_BE
current, so the shunt carries only a PTAT margin of about 150 nA at every corner, and the
shunt is 1 um by 6 um. This reference is not in the macro (see the note on the new bias
references).
