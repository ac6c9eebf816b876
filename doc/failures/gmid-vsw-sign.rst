gm/ID table with the junction bias reversed
===========================================

The first gm/ID tables put the PMOS well above its source for a positive V_SW, so the
column labelled as 0.2 V of forward bias held 0.2 V of reverse bias. Sizes read from it
underestimated gm_b by about 25 %, and the first whole filter came out near 14 kHz.

The sweep now sets the bulk to source - V_SW for PMOS and source + V_SW for NMOS, and
tests/test_gmid.py checks that forward bias lowers V_GS and raises gm_b/gm for both types.
C1 and C2 were enlarged to 14 pF of node capacitance to match the measured gm_b of 0.89 uS.
