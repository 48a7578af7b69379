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

On the redrawn cell
-------------------

The redrawn cell (pair 12 um by 0.13 um, load unit 0.37 um, tail unit 2.0 um) latches at code 31 far more
readily. Transients of the macro in the ``startup`` fixture with vcp at 0 V and vbn held by a source, each
starting from the disabled state, gave the following at code 31 (kick released about 3 ns after en):

=========  ========================================================================
Corner     vbn held at
=========  ========================================================================
tt         0.60 V starts; 0.65, 0.70, 0.80, 1.0 and 1.2 V latch
ss_cold    0.57 V does not oscillate (common mode 1.0 V); 0.65 V starts; 0.72 V latches
ss_hot     0.57 V does not oscillate; 0.65 and 0.72 V latch
ff_cold    0.63 V starts
ff_hot     0.63 V starts; 0.70 and 0.80 V latch
=========  ========================================================================

Code 0 started at every corner with vbn held near half of vdd. In the latched state one stage's outputs sit
near 0.3 V, below the next pair's threshold, and the next stage's outputs near vdd, so neither stage has
differential gain. With vcp held at 0.25 V at ff_hot the replica needs vbn of 1.03 V at code 31 to bring its low
level to vcp (``dc`` sweep of vcp with the limiter removed), and vbn held at 1.0 V latches there too. No limit
on vbn can therefore start the ring at every corner: at vcp 0 V the window is at most 50 mV wide and absent at
ss_hot, and at vcp 0.25 V the level that the replica needs at ff_hot is itself in the latch. Two start-up
sequences in the trim gates were tried in copies of the macro and did not start code 31 at tt with vcp at
0 V: the code's tail bits enabled 3 ns after the base tails (the ring did not oscillate on the base tails
alone against the code-31 loads), and the ring's tail gate lines ramped in through RC time constants of 3
and 6 ns. The fix belongs in the cell, for example a stronger kick device or tail units that stay saturated
at a low level of 0.25 V.

A running ring survives more. Started from an off-balance ``.ic`` with vcp at 0 V and vbn held, the ring kept
running at code 31 with vbn of 0.60 and 0.68 V at ss_hot (stopping at 0.80 V), 0.68 V at ss_cold (stopping at
0.58 V), 0.62 and 0.70 V at tt, 0.65 and 0.72 V at ff_hot, and 0.72 V at ff_cold. That is what the ``vc_range``
sweep needs.

The fixed limit of five sevenths of vdd is gone. Its soft turn-on loaded vbn at ff_hot (failure note Replica
loop without gain at fast and hot), and it neither prevented the latch nor kept a running ring alive at ss_hot
and ss_cold, where the ``vc_range`` sweep stopped code 31 at vcp 0 V. With vcp at 0 V vbn now runs to the
amplifier's ceiling, near vdd - 0.02 V.

A limiter keyed to the cause was built and run, and dropped. A PMOS pair with a 16 to 1 width ratio compared the
replica's low level with vcp and, while rlow stood 70 to 120 mV above vcp, switched on a 160 uA buffer that held
vbn at 3/5 of vdd (from five equal PMOS diodes); its mirror image switched a 160 uA sink onto vbn while rlow
stood that far below vcp. Operating points with en low gave vbn of 0.68 to 0.78 V at vcp 0 V and a buffer tail of
at most 27 nA at vcp 0.25 V. In ``signoff sim`` of ``vc_range`` on commit ff38c76 it kept the ring running through the sweep at
ss_hot (met) and ss_cold, and the row was met at tt, ff_cold and ff_hot too. But the ``replica`` and ``loop``
benches could not find an operating point at ss_cold, code 31 (gmin and source stepping failed), and a form
with mirrors in place of the switches converged only for some ratios of the two tails, failed the ``loop``
bench at tt, ss_cold and ff_cold, and let the buffer pull vbn down to 0.95 V at ff_hot, code 31, where the
replica needs 1.03 V. With its convergence not settled the limiter was left out.

Not fixed then. The startup rows with vcp at 0 V and 0.25 V stood in the pending list. The runs above were made
outside the project's benches in copies of the macro and are not kept, except the ``signoff sim`` runs named.

With the tail unit at 3 um (commit 330f0ff) the stack needs less vbn: at most 0.67 V at ff_hot, code 31,
Vc = vdd - 0.25 V, against 1.03 V before (``replica`` bench on a copy of commit 589fba1 with that change), and
0.54 V with the present 4 um units (``replica`` at ff_hot in the clean-clone CI check of commit 2bde5e2). The ring
then starts
with vcp at 0.25 V at every corner and crossing. With vcp at 0 V it still latches. Transients of that circuit
with vbn held by a source and vcp at 0 V, code 31, started the ring only with vbn near 0.5 V: 0.50 and 0.55 V
started it at tt (0.45 and 0.60 V did not), and 0.50 V at ss_hot and ff_hot (0.40 and 0.60 V did not). A window
that narrow lay below what the top of the Vc range needed at ff_hot with those tails, so no fixed limit of vbn
could serve both, and a hold keyed to the replica's state would have to set vbn within it at every corner. The
window was not measured again with the 4 um tails, which move both figures down.
