Replica loop gain lost at the top of the Vc range
=================================================

In the first whole signoff run the ``loop`` bench found no unity-gain crossing at ff_cold, code 31 and
Vc = vdd - 0.25 V: the loop gain was -3 dB at 1 kHz. The ``replica`` bench at the same point still tracked
within 15 mV, with vbn at 0.76 V.

Cause
-----

With a 0.25 V low level the replica's pair and 1.0 um tail units were both close to triode, so vbn had to rise
to 0.76 V and a change of vbn moved the replica's low level only a little. At that vbn the limiter, then at two
thirds of vdd (0.84 V), was already conducting in its soft turn-on and loaded vbn, which took the rest of the
loop gain. Raising the limit to five sevenths of vdd alone left -0.9 dB.

Fix
---

The tail units are 1.5 um wide, which lowers the vbn that the stack needs, and the limit is five sevenths of
vdd. A copy of the project with both changes gave 29 dB of dc loop gain and 91 degrees of phase margin at that
point in the ``loop`` bench. The wider tails also removed part of the ring's own tail deficit, which raised the
frequency by about 2%, so the pair went from 13 to 13.5 um to keep code 16 at tt near 1.30 GHz.
