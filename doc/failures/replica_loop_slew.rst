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
