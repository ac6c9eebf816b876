Offset shares lost to a current factor step at ff_hot
=====================================================

The gm block bench first stepped each device's threshold and then its current factor
(`factuo`) and read the servo cell's offset after each step. At ff_hot the operating point
after the first sink's current factor step failed with "trouble with node vgp", and every
share after it was lost.

A current factor error x shifts a device's current as a threshold error of x ID/gm does, so
the bench now steps the threshold only and scales the current factor share from the same
step. At tt the total is 0.6742 mV either way.
