PMOS decoupling not in accumulation
===================================

The first gate-net decoupling was a PMOS with its gate on vdd and its well on the gate
net, meant to stay in accumulation over the whole vgp range. It gave 1.18 pF per 100 um2
with vgp at 0 V but only 0.39 pF at 0.6 V and 0.30 pF at 0.8 V. The p+ gate over the
n-well has a flat-band voltage near 1 V, so with 0.4 to 1.1 V across it the device sits in
depletion. The same holds for a PMOS timer capacitor with its well on vss.

The gate nets now use MIM capacitors for the leakage reason in
bias-mos-capacitor-leakage, which also removes this bias dependence.
