Buffer systematic offset drift
==============================

With mismatch off, the follower's error at 0.6 V moved by 0.13 mV from 27 to 85 C at the
typical corner. The folding sinks copied a diode that sits at a V_DS equal to its V_GS,
0.05 to 0.13 V, where the kit's NMOS current still depends on V_DS. At 85 C the sinks
carried 17 % more than at 27 C against the diode, the mirror current rose with them, and
the first stage left its balance point. The output device also had a W/L of 10 times the
mirror's where the currents asked for 7.4.

A follower loop now holds the sink reference at the fold voltage through a cascode of the
same density as the folding cascodes, and the output device has 7 times the mirror's W/L.
The mirror current stays within 2 % from -40 to 85 C, and the systematic error stays
within 0.05 mV of its 27 C, 1.2 V value over 1.08 to 1.32 V and -40 to 85 C.
