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

With it, the steps bench (schematic, mismatch off) gives 350 mV at tt, 271 mV at ff_hot
and 418 mV at ss_cold. The settling of out to 1 % takes 158 us after the fall and 135 us
after the rise at tt, and ripple_shift stays at 0.09 mV (tt) and 0.21 mV (ff_hot). At
ss_cold the junction still misses, because the common source stands 0.31 V above the
wells in steady state there (V_SW0 from a V_SG, R12) before the step begins.
