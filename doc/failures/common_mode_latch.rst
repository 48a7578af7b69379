Common-mode latch at start-up with vcp at 0 V
=============================================

With vcp held at 0 V while en was low, the ring did not start when en rose at tt, code 31. Stage 1 settled with
both outputs near 0.30 V and stage 4 with both outputs near 1.18 V, and ck stayed high.

Cause
-----

The replica cannot pull its low output to 0 V, so the amplifier drove vbn to its ceiling near vdd and the tails
went deep into triode. A tail in triode passes common mode, and four inverting stages make a positive
common-mode loop. When en rose every stage fell in common mode together, and the loop latched alternate stages
low and high before the differential oscillation grew. With vbn held by a source at 0.85 V the ring started at
tt, and with 0.95 V it latched. With a 0.5 V .ic kick the ring oscillated even at vbn of 1.2 V, so the latch is a
start-up fault and not a loss of gain.

Fix
---

replica_amp has a limiter: an NMOS pair compares vbn with a fixed share of vdd, taken from equal PMOS diodes,
and sinks vbn above it with 40 uA, more than the amplifier can source (30 uA). At two thirds of vdd (0.76 to
0.84 V) the ring started within 3 ns at vcp of 0 V at tt, ss_cold, ss_hot and ff_cold, codes 0 and 31, but the
limiter's soft turn-on cut the replica's loop gain at ff_cold, code 31 and Vc = vdd - 0.25 V. The limit is now
five sevenths of vdd (0.81 to 0.90 V), which the ``startup`` and ``loop`` benches check at every corner.

Two other fixes were tried and dropped. A PMOS clamp from vbn to vss with its gate on a divided reference
leaked enough at 105 C to add 75 mV of replica error at the top of the Vc range. Slowing the ring's tail gate
switches, so that the ring current ramps in, worked only with a time constant near 10 ns and then made
start-up at ss_cold and Vc 0.70 V take 15 ns.

Fast and hot at 1.26 V, outside the locked corners, the replica needs vbn near 1.15 V at code 31 and
Vc = vdd - 0.25 V, which the limiter does not allow. That crossing is listed with the corner runs still to do.

These figures come from start-up and operating-point runs made while sizing and not kept in the project. The
``startup`` bench runs vcp at 0 V and 0.25 V at every corner.
