Stopband floor through gm1's gate nets at ff_hot
================================================

With gm1's gates on separate nets, the largest gain from 200 kHz to 10 MHz is still
-42.8 dB at ff_hot against -50 dB (-50.7 dB at tt, -57.7 dB at ss_cold; ``ac`` bench, mid
codes, schematic). The floor sits at 100 to 200 kHz, where nf carries -38.5 dB of `in`
while the integrators and the prefilter alone give about -54 dB by hand.

The floor reaches nf through gm1's nf-side gate, vgp1n. At ff_hot each 800 um2 input
device has 1.63 pF from gate to well and 0.93 pF from gate to source at the operating
point, against 2 pF of MIM on each gate. At 200 kHz the in-side gate vgp1p therefore moves
by 0.35 of the in well. From there two paths reach vgp1n, which moves by -24.6 dB against
`in` and passes that to nf through its own 1.63 pF of gate-well capacitance:

- through the 490 kOhm feeds and the replica node vgp1, which moves by -19.3 dB and also
  reaches nf through the gm1 replica's own well (about 2 dB of the floor);
- through the common source, which moves by -15.2 dB, most of it from the in-side gate's
  motion (-24.3 dB with vgp1p and vgp1 held), and reaches vgp1n through the nf-side
  device's 0.93 pF of gate-source capacitance.

The paths were found by holding one node at a time at AC ground with an ideal source and
reading the largest gain from 199.5 kHz in a copy of the ``ac`` deck (ff_hot, the same
operating point, about 1 dB above the bench's figure, which starts at 211 kHz):

| node held | largest gain from 199.5 kHz |
|---|---|
| none | -41.8 dB |
| vgp1n | -66.2 dB |
| vgp1p and vgp1 | -58.4 dB |
| vgp1 and gm1's common source | -54.9 dB |
| vgp1 | -51.3 dB |
| gm1's common source | -50.3 dB |
| vgp1p | -50.2 dB |
| the gm1 replica's well taken off nf | -44.1 dB |
| trp, trn, vgp2, vgp3, vgpb, the pull-down's nodes | -40.3 to -42.5 dB |

No change within the filter and the gm cell cut the floor far enough, and none is in the
macro. Each was tried on the same deck at ff_hot:

| change | largest gain from 199.5 kHz | passband |
|---|---|---|
| 4 pF on each gate | -45.9 dB | |
| 6 pF on each gate | -48.9 dB | |
| 4 pF on each gate and 4 pF more on vgp1 | -49.2 dB | |
| 6 pF on vgp1p, 2 pF on vgp1n | -45.8 dB | 5 kHz gain 0.85 dB lower, cutoff 12.7 to 11.1 kHz |
| 980 kOhm gate feeds | -44.3 dB | 5 kHz gain 0.41 dB lower at tt |
| two 245 kOhm and 2 pF sections in each feed | -46.2 dB | |
| prefilter capacitor 4, 5.5 and 7 pF | -45.6, -47.3, -48.8 dB | |
| prefilter in two sections of 245 kOhm, 4 pF and 2.6 pF | -45.8 dB | |
| gate capacitors returned to the common source | -40.3 dB | |
| nf-side well fed from nf through 490 kOhm | -42.2 dB | |
| input devices at L 5 um or 20 um, same area | -41.6, -39.9 dB | |

The floor follows the in well dB for dB: with 7 pF on the prefilter the in well and the
floor both fall by 7 dB at 200 kHz. The architecture's fallback, a larger prefilter
capacitor, would therefore need more than 7 pF to meet the row with margin.

Decoupling does not keep up because the gates must follow nf through the replica in the
band. A gate net that is quiet from 200 kHz while it tracks nf up to about 20 kHz leaves a
first-order feed only one decade to separate the two. What holds the gates still is a low
impedance behind the feeds, where the gm1 replica now gives about 1 MOhm. With vgp1 taken
from an ideal unity follower the floor falls to -51.2 dB with the present 2 pF gates, and
with a 50 kOhm follower and 4 pF on each gate to -52.1 dB, while the untrimmed cutoff at
ff_hot moves from 12.7 to 14.0 kHz. A follower inside the filter would need an input
range from about 0.2 V to the supply, because vgp1 follows nf and sits at 0.49 to 0.60 V
with `in` at 0.6 V. The low impedance has to come from the gm1 replica in the bias block,
for example by local feedback around the replica diode, and must come well below 50 kOhm
at 200 kHz, since a 50 kOhm follower with the present 2 pF gates gave only -48.1 dB. It is
not built, so the stopband row stays open.
