Ring stalling as vcp returns to the bottom of the Vc range
==========================================================

This failure is open. In the ``vc_range`` bench at tt and ff_cold, code 31, the ring runs down to vcp of 0 V
and back, then stops on the last ramp, as vcp returns to vdd - 0.70 V. Code 0 passes at every corner, and code 31
passes at ss_cold and ss_hot.

Cause
-----

At vcp of 0 V the limiter holds vbn near five sevenths of vdd. On the way back vcp rises at about 8 mV/ns, while
the amplifier can lower vbn at only about 5 mV/ns (its largest sink current over the vbn capacitance). The
likely cause is that the tails, now 1.5 um a unit, then draw more than the loads carry at the smaller Vc, as in
the common-mode latch. The differential amplitude at the ring output was seen to fall to zero within a few
nanoseconds near the end of the ramp; the tail nodes were not probed. The earlier cell, with 1.0 um tail units and the limiter at two thirds of vdd, passed
this bench at tt and ff_cold, so the two changes that mended the replica loop gain (see the note on the NMOS
stack) brought this failure back.

Next steps
----------

A faster path to lower vbn (a larger sink current in the amplifier's output branch while vbn is far above its
target), or a limiter set by the replica itself rather than by a share of vdd. The row stands in the pending
list until one of them is in and the bench passes at every corner.
