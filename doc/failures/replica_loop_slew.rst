Ring stopping while vcp moved
=============================

With the first replica amplifier (20 uA tail, 15 uA sinks, 8.4 pF on vbn) the ring stopped in the ``vc_range``
bench at tt when vcp stepped by a third of its range every 10 ns. At code 31 the differential amplitude at the
ring output fell from 0.66 V to zero as vcp reached about 0.24 V, still inside the Vc range.

Cause
-----

The amplifier could move vbn at only about 2 mV/ns (its largest output current over the vbn capacitance),
and its loop crossed unity gain at 1.9 to 8.8 MHz in the ``loop`` bench at tt. When vcp
fell faster than that, the loads grew stronger while the tail current stayed where it was, the swing shrank
and the cell gain fell under what the ring needs.

Fix
---

The amplifier's currents were doubled (40 uA tail, 30 uA sinks, 40 uA limiter) and the vbn capacitor cut to
4.7 pF. The ``loop`` bench then gives 4.6 to 22 MHz at tt and 14 to 22 MHz at ss_cold, with at least 80
degrees of phase margin, and the slew becomes about 5 mV/ns. The ``vc_range`` bench now ramps
vcp at about 8 mV/ns, a rate a loop filter can reach, instead of stepping it in 100 ps. With the smaller capacitor the
ring tail gates take a larger share of its charge when en rises. The ``startup`` bench gave 9.9 ns at ss_cold
and Vc 0.70 V, inside the 20 ns row.

Slew boost on the redrawn cell
------------------------------

The droop of vbn at enable on the redrawn cell (failure note Redrawn ring does not start) first suggested a
faster amplifier. A boost was tried in which a follower on each fold node drives an NMOS booster, one sinking
vbn and one pulling the mirror so that mp7 sources into vbn. A fold node leaves its rest level only when its
side of the pair takes more than its 30 uA sink. The boosters had to stay off at rest, where the fold nodes sit
at 0.23 V (ss_cold) to 0.43 V (ff_hot), so the followers were 0.15 um by 2 um at 1 uA. With a booster's gate
straight on a fold node it drew 21 uA at ff_hot and put 24 mV on the replica's low level.

It did not help. A fold node can rise only to the pair's common source, about vcp plus one Vsg, so at the low
vcp where slew matters the follower never lifted a booster's gate. With the ring disabled, code 31, and vctl
stepped from vdd - 0.70 V to 0.35 V and back through the fixture's 2 kOhm and 2 pF, the steepest rise and fall
of vbn were 4.24 and 3.83 mV/ns at tt without the boost and 4.25 and 3.85 mV/ns with it, and 6.58 and 4.06
against 6.63 and 5.58 mV/ns at ff_hot. The boost was dropped, and the droop at enable is met by charge balance
in the trim gates instead. These were transients of the macro outside the project's benches.
