ac bench crash on a filter that does not follow its input
=========================================================

With gm1's wells swapped (the planted fault), the DC loop turns positive, the output sits
39.5 dB below the input, and the -3 dB measure of the ac bench, taken against 0 dB, found
no crossing. ngspice reported an error and the bench gave no figure, so the fault crashed
the bench instead of failing the attenuation row.

The bench now takes the -3 dB point against the gain at 10 Hz. On the faulted filter it
reports 36.3 dB of attenuation at 1 MHz at tt, which fails the row. On the intact filter
the gain at 10 Hz is within 0.02 dB of 0 dB, so the cutoff figure does not move.
