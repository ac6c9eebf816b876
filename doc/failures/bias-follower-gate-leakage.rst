Follower gate leakage into nf
=============================

The follower that holds the replica sources above nf had its drain on vss. Its gate edge,
150 um wide, saw the full nf voltage and tunnelled 23 pA out of nf at tt and 167 pA at
ff_hot. nf is the integrator node of gm2, so gm2 would have to supply that current, an
offset of 0.27 mV at ff_hot that the 27 C trim does not see.

The follower's drain now sits 0.15 to 0.25 V below nf on a small NMOS follower whose gate
is also nf, fed by a sink a little larger than the follower's current. nf now carries at
most 5 pA at tt and 21 pA at ff_hot over the input range.
