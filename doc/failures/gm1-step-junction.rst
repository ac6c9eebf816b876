Falling input step forward-biases gm1's in well
===============================================

A 1 us fall of ``in`` from vdd - 0.3 V to 0.3 V put 634 mV (tt) and 711 mV (ss_cold) across
the source-well junction of gm1's in-side device. gm1's common source sits about 0.2 to
0.27 V above vgp1, and vgp1 follows nf through the replica, which slews at the filter's
own rate of a few mV/us, while the prefilter brings the well down at about 0.5 V/us.

A clamp from the common source to the well was rejected, since it would take the tail's
current and leave both devices of the pair without V_SG, so that the loop freezes. The
filter now has a pull-down on vgp1 instead. A PMOS pair compares ``inw`` with vgp1 on a 25 nA
tail copied from gm1's reference, and the in side's drain current is compared against half
the tail. Once the well falls below vgp1, that node swings high and a 10/0.5 um NMOS pulls
vgp1 down, so the common source follows the well while the pair keeps its tail. In normal
operation the well sits 60 to 150 mV above vgp1, the in side carries a few nA, and the
pull-down is off.

The pull-down went through three versions, each on the steps bench (schematic, mismatch
off):

1. Pair comparing ``inw`` with the shared vgp1, pulling vgp1: 350 mV at tt, 418 mV at
   ss_cold, 271 mV at ff_hot, before gm1's gates were split.
2. After the split into vgp1p and vgp1n behind 490 kOhm, comparing with vgp1p and pulling
   both gates: the 10/0.5 um pull devices leaked about 30 nA each at ff_hot, which dropped
   the gates 70 mV and moved the untrimmed cutoff from 12.8 to 7.1 kHz.
3. Comparing ``inw`` with nf through a 1:32 pair (trip about 0.12 V below nf) and pulling
   with 1/2 um devices: 361 mV at tt, 439 mV at ss_cold and 271 mV at ff_hot in the CI run,
   with the cutoff back at 12.7 kHz at ff_hot and ripple_shift at 0.17 mV or less.

At ss_cold the junction still misses, because the common source stands about 0.31 V above
the wells in steady state there (V_SW0 from a V_SG, R12) before the step begins. The flat
V_SW0 of the bias revision gave 227 mV at ss_cold on a trial merge, but that revision is not
in the macro (``bias-references-integration.rst``).
