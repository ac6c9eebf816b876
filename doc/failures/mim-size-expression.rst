MIM size written as an expression with a unit suffix
====================================================

A trial of the filter with its MIM sizes as parameters, written `w={c1w}u`, powered up with
n1 and nf held at 0 V and `in` pulled to 48 mV through the precharge switches. ngspice
does not apply the suffix after a brace expression, so each capacitor was sized in metres
and held its node at the starting voltage.

Write a parameterised size as `w={c1w*1e-6}`. The committed netlists give every MIM size as
a number.
