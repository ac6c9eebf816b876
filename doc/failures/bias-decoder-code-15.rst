Cutoff decoder loses the operating point at code 15
===================================================

A revision of ``heila_bias`` decoded the four cutoff pins to 16 taps of one rppd string
whose segments grow 4.2 % each (span 1.87, steps of 4.23 to 4.28 % on the bias bench), and
halved the supply detector's sink so that rdy rises after a power-up at ss, 85 C and
1.08 V. On its own branch, with the gm cells' tail still copied from ``ib``, the offset and
cutoff benches gave a value in every condition at every corner, and the ff_hot die ended
its cutoff search on code 3 instead of code 0.

Merged with the gm cells whose tail now comes from their sink leg, the whole filter had no
operating point at code 15, the highest bias current, at tt. The cutoff bench reads the
offset correction at codes 0 and 15, and its operating point at code 15 failed through
source stepping, both from the trimmed state and after a fresh power-up at code 15. The
trimstep bench, which steps through all 16 codes, failed at ff_hot.

The revision was taken out of the macro again, so cutoff_trim_found, cutoff_corners and
the key rdy_hot_low_supply stay open. It is kept in the history of the merge that brought
it in. The next step is to find which gm node runs out of room at code 15 with the new
tail, at tt first, with the operating point of the gm block bench at 1.87 times its
nominal current.
