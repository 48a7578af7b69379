Loop bench without an operating point
=====================================

After the sleep pin was added, the ``loop`` bench found no operating point at tt, ss_cold, ss_hot and ff_cold.
Gmin stepping, source stepping and the transient operating point all failed, and the solution held NaN on
every node.

Cause
-----

The fixture had turned its supplies into pwl sources, so that a bench can ramp them from 0 V. Source stepping
scales dc sources but not the pwl sources, so it raised the code and bias sources while vdd stood at its full
value, and it failed wherever gmin stepping had failed. With the old dc supplies and everything else new, 19
of the bench's 20 operating points (four cases at five corners) were found in fresh runs.

Fix
---

Each ramp is a pwl source in series with a dc source, and it stands at 0 V when no ramp is asked for. The
operating point of the balanced ring stayed sensitive to the starting point, and after ``alterparam`` and
``reset`` in one ngspice it was still missed at one ss_cold case. The bench now writes a deck for every case and
runs it in a fresh ngspice, and where the stepping fails it tries again with the ready and kick lines held at
their levels with en high and then with a starting guess on the ring's outputs. Neither aid changes the
solution or the loop's small-signal path.

While the ready timer was being added, a PMOS that pulled the ramp node up as ready_b fell gave its edge
positive feedback. It made the operating point bistable, and the same bench failed with it at tt, so it was
removed. The timer's edge is slow (a few mV/ns at the first inverter), and the ``wake`` and ``powerup`` decks
keep their largest step at 1 ns before the fine window, where 2 ns steps failed with a timestep too small at
the edge.
