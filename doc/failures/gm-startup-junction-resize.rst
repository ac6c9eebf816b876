Resized gm cells forward-bias at power-up
=========================================

After the gm cells were resized for offset (800 um2 input devices, fourteen-level sink
stacks) and gm1's gates were split behind 490 kOhm, the startup bench's largest source-well
bias rose from 227 mV to 572 mV at tt and to 597 mV at ss_cold on the 1 us ramp, on gm2
and gm1 (CI run). The buffer pair, which the buffer's own fix addressed, stayed at 326 mV.

The tail was a copy of ib and ran as soon as the bias core did, about 13 us after the ramp
at ss_cold, while the sink bias vbn charged the gates of the fourteen-level stacks from
75 nA and took about 100 us to reach the sinks' operating point. Until then the cascode
gates sat near vdd, coupled up by their compensation capacitors during the ramp, and the
tail's surplus current left through the cascodes into n1 and nf, which the precharge
switches hold. Once vbn reached the fold follower's threshold (about 70 us), vref fell to
its working level, the cascode amplifiers saw the fold nodes far above it and turned the
cascodes off. The surplus then had no path but the pair itself: the fold nodes rose to
the common source, the devices lost their drain-source voltage, and the tail lifted the
common source to 0.9 V above the held wells. The largest bias came at 116 us on gm2 at
ss_cold, while the gate nets were still charging from their hold.

The tail is now a copy of the sink leg, as in the buffer. A fourteen-level stack of two
sink fingers on vbn feeds a PMOS diode of three reference fingers, and the tail mirrors
that diode four times, so it carries 300 nA at the operating point as before and is zero
until the sinks conduct. The pair's current then stays at 0.8 of the sinks' current at
every instant of power-up. On the schematic (``signoff sim signoff/heila.toml startup
--samples 0``, 1 us ramp) the largest bias is 317.5 mV at ss_cold with ``in`` at 0.3 V
(278.6 mV at vdd - 0.3 V) and 221.6 mV at tt, where the steady replicas set the floor,
and the output settles in 50 us at ss_cold instead of 320 us. At ss, -40 C and 1.32 V it is
318.2 mV on both ramps (277.9 mV with ``in`` at vdd - 0.3 V).
