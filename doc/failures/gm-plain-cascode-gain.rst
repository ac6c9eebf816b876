Transconductor gain with plain NMOS cascodes
============================================

With a plain NMOS cascode above each folding sink and its gate at a fixed bias, the cell
reached 400 to 700 V/V (52 to 57 dB) at tt, short of the 64 dB that each cell needs. An
sg13_lv_nmos has a gds/ID of 0.3 to 0.5 per volt even at L 10u, so the cascode multiplies
the folding node resistance by only 50 to 60, and the folding sink, held at 0.15 to 0.2 V,
adds little.

Each NMOS cascode is now regulated by a small PMOS differential amplifier that holds its
folding node at vref. The gain at a 0.6 V output is 85 dB at tt and ss_cold and 78 dB at
ff_hot.
