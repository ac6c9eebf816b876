Folding node voltage over corners
=================================

The first regulated cascodes used a single NMOS common-source amplifier, so each folding
node sat at that device's V_GS. It was 0.24 V at tt and 0.32 V at ss_cold, above the 0.3 V
that the offset DAC needs at trp and trn and too high for a 0.3 V output, and it fell at
ff_hot while the sinks' saturation voltage rose. A V_GS follows the NMOS threshold, whereas
the sinks need a voltage that follows their overdrive.

The cascode amplifiers are now PMOS differential pairs that compare each folding node with
vref. An NMOS follower with its gate on the sink bias sets vref one weak-inversion V_GS
below that bias, which tracks the sinks' overdrive. The folding nodes sit at 0.173 V at tt,
0.147 V at ss_cold and 0.192 V at ff_hot, and every device keeps at least 0.1 V across it
for outputs from 0.3 V to vdd - 0.3 V.
