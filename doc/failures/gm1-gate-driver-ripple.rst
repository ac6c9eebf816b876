gm1 gate driver moves the ripple shift at ff_hot
================================================

A unity-gain driver copied the replica node vgp1 onto both of gm1's 490 kOhm gate feeds
from two five-transistor stages at 2 uA each, with a 10 pF bypass across the nf-side feed.
It held vgp1n quiet from 200 kHz up, so the stopband row was met at every corner on the
schematic (-60.5, -66.4 and -55.7 dB at tt, ss_cold and ff_hot) and on the extracted core
(-52.4 dB at ff_hot), with its loop at 78 to 81 degrees of phase margin.

In the sign-off benches of the whole filter the ripple bench then gave 0.316 mV of average
output shift at ff_hot under the 400 mVpp, 1 MHz triangle, against 0.3 mV allowed and about
0.2 mV without the driver. The driver's two gates also differed by 125 uV at ff_hot. The
driver was taken out again, and it stays in the history of the merge that brought it in.
The ripple path through the driver was not traced. The next attempt must print the ripple
shift with the stopband and look at the driver's own rectification of the 1 MHz ripple at
its input, vgp1.
