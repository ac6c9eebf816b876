Systematic offset from mirror gate leakage
==========================================

With the 480 um2 of mirror gates on the diode node, gate tunnelling of the thin-oxide PMOS
devices fed about 0.5 nA into that node. The output branch lost the same current, which
gave a systematic offset of -0.56 mV at tt and -1.36 mV at ff_hot, a drift of 0.8 mV that
the 27 C trim cannot remove.

Shrinking the mirror for its pole also removed this. The systematic offset is now -0.03 mV
at tt, -0.02 mV at ss_cold and -0.04 mV at ff_hot with a 0.6 V input.
