Shorter two-tone transient hides the swapped gm1 wells
======================================================

The two-tone transient was shortened from 2 ms to 1.5 ms, with the 1 kHz tone read over
0.5 to 1.5 ms, to save CPU. The trimmed filter gave the same figures, but with gm1's wells
swapped (the planted fault) the positive DC loop had not run away by then, and the 1 kHz
gain read +0.15 dB, inside the row's 0.2 dB, so the fault check of `.ci/run` failed. Over
1 to 2 ms the same faulted filter reads -59.6 dB. The bench keeps its 2 ms record.
