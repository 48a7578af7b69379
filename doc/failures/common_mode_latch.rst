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

Start window with the 4 um tails
--------------------------------

The window was measured again on commit b93b27e. vbn was held by a source inside a copy of the ``startup``
deck, with vcp at 0 V, en rising from a settled disabled state and the held level stepped from 0.30 to 0.80 V
by 50 mV (22 transients a corner, 177 to 204 s of CPU a corner). The levels that started the ring, with their
full-swing times, were these:

=========  ======================================  ======================================
Corner     code 31                                 code 0
=========  ======================================  ======================================
tt         0.50 V (2.90 ns)                        0.45 to 0.65 V (1.16 to 1.73 ns)
ss_cold    0.55 and 0.60 V (6.38, 5.11 ns)         0.50 to 0.75 V (1.36 to 4.32 ns)
ss_hot     0.45 and 0.50 V (13.29, 4.68 ns)        0.45 to 0.65 V (1.58 to 2.31 ns)
ff_cold    0.50 V (2.21 ns)                        0.45 to 0.70 V (0.85 to 1.85 ns)
ff_hot     0.40 and 0.45 V (9.74, 2.60 ns)         0.35 to 0.65 V (0.81 to 2.71 ns)
=========  ======================================  ======================================

Below the window the ring did not oscillate and its outputs settled at 1.0 to 1.2 V in common mode. Above it
stage 4 latched with both outputs near vdd. At Vc = vdd - 0.25 V and code 31 the replica needs vbn of 0.543 V
at ff_hot and 0.448 V at ss_hot (``vbn_max_v`` of ``signoff sim signoff/tauringtrim.toml replica``, 4.7 and
4.1 s of CPU). The ff_hot window lies under what the top of the range needs there, and the windows of ss_cold
and ff_hot do not overlap, so no fixed limit of vbn can serve.

A ``dc`` sweep of the held vbn with en low gave the replica's low level (rlow) at each step. The latch sets in
when rlow at code 31 falls below about 0.36 V at ff_hot (0.358 V latched, 0.410 V started) but only below about
0.23 V at ss_cold (0.214 V latched, 0.242 V started). The upper edge, where the ring lacks gain, lies between
0.34 and 0.61 V at tt and between 0.34 and 0.82 V at ss_cold, where the steps are coarse. In terms of the
replica's low level the edges of the corners lie far closer together than in terms of vbn.

Floor on the replica's reference
--------------------------------

The amplifier now holds the replica at vcp, or at a floor of 2/7 of vdd while vcp is below vdd/7 (block
vcp_floor). vcp_floor is a ladder of seven equal PMOS diodes, a PMOS-input comparator of vcp against the
vdd/7 tap, and two transmission gates that pass either vcp or the 2/7 tap to the amplifier's reference
input. That input is a gate, so the closed gate adds no offset in normal operation, and nothing is added on
vbn. At vcp 0 V the replica loop stays closed and sets vbn itself: 0.500 V at tt, 0.550 V at ss_cold and
0.500 V at ff_hot at code 31 (operating points with en low), inside each window above.

The floor was chosen with the reference input held by a source in a copy of the ``startup`` deck, vcp at 0 V:

=========  ==========================================  ================================================
Corner     code 31 started at                          code 31 did not start at
=========  ==========================================  ================================================
tt         0.26 to 0.50 V (2.64 to 10.82 ns)           \
ss_cold    0.26 to 0.34 V (9.00 to 11.87 ns)           0.38 V (no oscillation), 0.42 to 0.50 V (stops)
ss_hot     0.30 to 0.46 V (4.71 to 12.75 ns)           0.26 V (stops), 0.50 V (no oscillation)
ff_cold    0.30 to 0.50 V (1.88 to 12.62 ns)           0.26 V (stops)
ff_hot     0.34 to 0.50 V (2.52 to 9.25 ns)            0.26 and 0.30 V (latch)
=========  ==========================================  ================================================

Code 0 started at every level from 0.26 to 0.50 V at every corner. The levels were 0.26, 0.30, 0.34, 0.38,
0.42, 0.46 and 0.50 V (69 to 108 s of CPU a corner for each set of three or four levels). Only 0.34 V starts
code 31 everywhere. A share of vdd moves the floor the right way between the corners, because ss runs at
1.14 V and ff at 1.26 V: 2/7 of vdd is 0.326 V at ss_cold and 0.360 V at ff_hot. The margin is still small
at both ends, so the ladder ratio must be checked whenever the cell changes.

The ladder carries 17 pA at ss_cold and 1.1 uA at ff_hot, and the comparator 3.3 to 4.4 uA. At ss_cold the
leakage of the gates on the floor tap moves it by 8 mV (0.334 V at vcp 0 V against 0.327 V at vcp 0.25 V).
A 2 pF cap_cmim on the tap takes the charge of the amplifier's input gate when the reference switches.

With the floor, ``signoff sim signoff/tauringtrim.toml BENCH --corner C`` on the extracted core gave:

=========  ====================  ==============  ================  =============  =============  ==========
Corner     startup, Vc 0.70 V    startup_vcp0    startup_vcp025    replica        loop           vc_range
=========  ====================  ==============  ================  =============  =============  ==========
tt         2.86856 ns            6.54592 ns      2.26761 ns        1.88445 mV     81.1854 deg    1
ss_cold    4.23732 ns            11.7605 ns      6.07711 ns        0.327348 mV    80.4908 deg    1
ss_hot     3.60501 ns            5.5902 ns       2.84892 ns        4.34405 mV     83.1303 deg    1
ff_cold    2.20145 ns            8.38589 ns      1.6136 ns         1.47154 mV     78.9516 deg    1
ff_hot     2.79935 ns            2.55641 ns      1.13246 ns        8.95637 mV     80.8262 deg    1
=========  ====================  ==============  ================  =============  =============  ==========

The replica figures at ff_hot and ss_hot equal those of the unchanged circuit (8.95636 and 4.34412 mV),
because the replica and loop benches keep vcp at 0.25 V or above, where the floor is idle. In ``vc_range`` the ring at vcp 0 V runs at 1.46 to 2.83 GHz at code 0 and 3.01 to 5.67 GHz at code 31,
well above the level before it, so the sweep stays monotonic. CPU time was 78 to 95 s for a ``startup`` corner,
6 to 7 s for ``replica``, 13 to 20 s for ``loop`` and 165 to 207 s for ``vc_range``.

At the crossings (``signoff sim signoff/crossings/tauringtrim.toml startup``) the case with vcp at 0 V is met at
ff_hot_low (3.07724 ns), ss_cold_high (9.36732 ns) and ff_wcs (4.21157 ns), 66 to 91 s of CPU each. At ss_bcs
code 31 stops with its outputs at 0.938 V, while code 0 starts within 8.33 ns. With the reference held by a
source there, 0.22 and 0.26 V start code 31 (7.19, 11.08 ns) and 0.30 V does not oscillate, while ff_hot latches
at 0.33 V and below (33 and 24 s of CPU). ss_bcs at 1.14 V needs at most about 0.28 V and ff_hot at 1.26 V at
least 0.34 V, and no share of vdd gives both. A floor that falls with the threshold voltages as well as with
vdd would be needed. The ss_bcs crossing is still missed.

The window depends on the delay cell's sizes. Its lower edge is the latch at ff_hot, its upper edge the
code-31 gain at ss_cold, and both move with the base units, the load unit and the diode switches. When those
change, the reference input must be held by a source at a few levels again and the ladder ratio chosen
anew. The vcp_floor sizes themselves do not follow the cell.

Floor on the cell with 24 base units
------------------------------------

The delay cell now has 24 base units, load units of 0.3 um by 0.29 um, n-channel diode switches and a parking
device of the same width as a unit.

With the floor at 2/7 of vdd unchanged, the ``startup`` rows were met at the five corners, and at the
crossings code 31 at ss_bcs did not oscillate with vcp at 0 V (settled swing 2.1 mV, both outputs at 0.942 V),
so ``t_full_swing_vcp0_ns`` was not printed there. Code 0 started there within 10.04 ns. The figures, in ns,
came from ``signoff sim signoff/tauringtrim.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``
(447 s of CPU in all, 84 to 101 s of wall time a corner) and ``signoff sim signoff/crossings/tauringtrim.toml
startup --corner ss_bcs,ff_hot_low,ss_cold_high,ff_wcs -j 2`` (311 s of CPU in all, 68 to 85 s of wall time a
corner):

============  ===================  ==============  ================
Corner        startup, Vc 0.70 V   startup_vcp0    startup_vcp025
============  ===================  ==============  ================
tt            3.0452               5.6565          2.152
ss_cold       4.3842               11.23           3.7191
ss_hot        3.7406               4.1917          2.7439
ff_cold       2.29                 8.2249          2.7021
ff_hot        1.6786               2.5289          1.2993
ss_bcs        4.394                not printed     7.7805
ff_hot_low    1.5623               2.8692          1.5655
ss_cold_high  3.8278               7.4003          2.857
ff_wcs        2.1093               3.176           1.5848
============  ===================  ==============  ================

The window was therefore measured again. In copies of the ``startup`` deck under build/, xfloor was replaced
by a source on ref, vcp was held at 0 V and en rose from a settled disabled state. ref was stepped from 0.22 to
0.50 V by 40 mV at codes 0 and 31 (16 transients a corner, 201 to 245 s of CPU a corner), and code 31 was run
again at 0.31 and 0.32 V at ss_bcs and at 0.27, 0.28 and 0.29 V at ff_hot (22 and 42 s of CPU):

=========  ==========================================  ========================================================
Corner     code 31 started at                          code 31 did not start at
=========  ==========================================  ========================================================
tt         0.22 to 0.50 V (1.86 to 7.78 ns)            \
ss_cold    0.22 to 0.42 V (4.49 to 13.56 ns)           0.46 V (no oscillation), 0.50 V (stops)
ss_hot     0.22 to 0.50 V (2.90 to 7.91 ns)            \
ff_cold    0.26 to 0.50 V (1.32 to 9.33 ns)            0.22 V (latch)
ff_hot     0.28 to 0.50 V (1.34 to 2.97 ns)            0.22, 0.26 and 0.27 V (latch)
ss_bcs     0.22 to 0.31 V (6.81 to 14.04 ns)           0.32 and 0.34 V (no oscillation), 0.38 to 0.50 V (stops)
=========  ==========================================  ========================================================

Code 0 started at every level at every corner, within 1.14 to 10.18 ns. As a share of vdd, ss_bcs at 1.14 V
allows at most 0.31 V (0.272 of vdd) and ff_hot at 1.26 V needs at least 0.28 V (0.222 of vdd). 2/7 of vdd
gives 0.326 V at ss_bcs, above its edge, which is why that crossing failed. A quarter of vdd lies in the middle
of the window, at 0.285 V for 1.14 V and 0.315 V for 1.26 V.

The ladder now has eight rungs. The comparator compares vcp with the vdd/8 tap, and the floor is the tap at a
quarter of vdd (``RUNGS`` 8, ``DETECT_TAP`` 1, ``FLOOR_TAP`` 2 in xschem/vcp_floor.py).
Operating points with en low, in copies of the ``startup`` deck with the chosen floor and an ammeter in the
ladder and in the comparator tail (7 to 10 s of CPU a corner), gave these levels at vcp 0 V, code 31:

=========  ===========  ==============  ==============  ========
Corner     floor tap    ladder current  comparator      vbn
=========  ===========  ==============  ==============  ========
tt         0.299 V      6.8 nA          4.06 uA         0.485 V
ss_cold    0.280 V      12.6 pA         3.73 uA         0.543 V
ss_hot     0.284 V      12.7 nA         2.71 uA         0.473 V
ff_cold    0.314 V      4.7 nA          5.93 uA         0.507 V
ff_hot     0.314 V      0.68 uA         4.40 uA         0.478 V
=========  ===========  ==============  ==============  ========

ss_bcs gives the same operating point as ss_cold. With vcp at 0.25 V, where the floor is idle, the tap sits at
0.265 V at ss_cold and 0.314 V at ff_hot. Both lie inside the window of their corner.

With the quarter floor, ``signoff sim signoff/tauringtrim.toml BENCH --corner C`` on the extracted core gave
the following, and every row is met. The ``startup`` figures are in ns and came from one run at the five
corners with ``-j 2`` (502 s of CPU in all, 92 to 126 s of wall time a corner). The other benches were run a
corner at a time:

=========  ====================  ==============  ================  =============  =============  ==========
Corner     startup, Vc 0.70 V    startup_vcp0    startup_vcp025    replica        loop           vc_range
=========  ====================  ==============  ================  =============  =============  ==========
tt         3.0452                4.2425          2.152             2.18809 mV     82.0781 deg    1
ss_cold    4.3842                9.2952          3.7191            0.36962 mV     83.346 deg     1
ss_hot     3.7406                3.6213          2.7439            5.10947 mV     83.6845 deg    1
ff_cold    2.29                  5.5099          2.7022            1.5285 mV      80.1664 deg    1
ff_hot     1.6786                2.2957          1.2993            10.1513 mV     80.8396 deg    1
=========  ====================  ==============  ================  =============  =============  ==========

CPU time for each corner run:

=========  =========  =========  ==========
Corner     replica    loop       vc_range
=========  =========  =========  ==========
tt         6.92 s     17.75 s    184.53 s
ss_cold    7.58 s     19.12 s    176.01 s
ss_hot     6.61 s     14.01 s    191.24 s
ff_cold    6.24 s     15.99 s    217.49 s
ff_hot     10.15 s    11.65 s    200.99 s
=========  =========  =========  ==========

The case at Vc 0.70 V and the replica and loop benches keep vcp above the detect tap, so the floor is idle
there. In ``vc_range`` the ring at vcp 0 V runs at 1.36 to 2.71 GHz at code 0 and 2.51 to 4.85 GHz at code 31,
and the least step is 18.8 to 36.3%. ``signoff sim signoff/crossings/tauringtrim.toml startup --corner
ss_bcs,ff_hot_low,ss_cold_high,ff_wcs -j 2`` (372 s of CPU in all, 92 to 96 s of wall time a corner) met
every row at the crossings too:

============  ===================  ==============  ================
Corner        startup, Vc 0.70 V   startup_vcp0    startup_vcp025
============  ===================  ==============  ================
ss_bcs        4.394                12.035          7.7805
ff_hot_low    1.5623               2.6378          1.5655
ss_cold_high  3.8278               6.4707          2.8571
ff_wcs        2.1093               1.8822          1.5848
============  ===================  ==============  ================

At ss_bcs code 31 is the slower case with vcp at 0 V (12.04 ns, against 9.49 ns at code 0). The floor lies
30 mV under the highest level that started code 31 at ss_bcs and 34 mV over the lowest that started it at
ff_hot. The window still moves with the delay cell's sizes, so the reference input must be held by a source
again whenever they change.

The runs above were made on a load unit 0.29 um long. The cell of the full run of commit 6049675 has
0.33 um, and there startup_vcp0 is met at every corner, in 2.34 (ff_hot) to 9.41 ns (ss_cold), with startup at
Vc 0.70 V in 1.76 to 4.37 ns and with vcp at 0.25 V in 1.36 to 3.64 ns. ``make crossings`` on that commit
(482 s of CPU for its four benches) gives startup_vcp0 at 12.10 ns at ss_bcs, 6.80 ns at ss_cold_high, 2.69 ns
at ff_hot_low and 1.88 ns at ff_wcs.
