V_SW0 drifting with nf
======================

With 200 nA into the replica source, the follower that sets V_SW0 carried 29 to 47 nA.
The replica sinks draw more as vgp rises with nf, and the source device loses current
when nf is near the top and only 0.1 V is left across it. The follower's current then
changed by 40 % between nf = 0.3 V and 0.9 V, and V_SW0 moved from 202 to 186 mV.

The source now gives 300 nA and the follower is twice as wide, so it carries 131 to
154 nA and V_SW0 stays between 197 and 202 mV at tt.
