Resized gm cells forward-bias at power-up
=========================================

After the gm cells were resized for offset (800 um2 input devices, fourteen-level sink
stacks) and gm1's gates were split behind 490 kOhm, the startup bench's largest source-well
bias rose from 227 mV to 572 mV at tt and to 597 mV at ss_cold on the 1 us ramp, on gm2
and gm1 (CI run). The buffer pair, which the buffer's own fix addressed, stays at 326 mV.
The pairs' common sources now rise ahead of their 800 um2 wells while the gate nets are
released from their hold. The cause was not isolated further and no fix was made, so
startup_junction stays open in ``signoff/pending``.
