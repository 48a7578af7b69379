Redrawn ring does not start
===========================

In the full run of commit 901a38a on the extracted core, the ``startup`` bench gave no figure at any corner.
After en rises, p4 and n4 fall together and stay equal: at tt, code 31, Vc 0.70 V they are both 1.076 V at
10 ns, and with vcp held at 0 V both sit at 1.18 V for the whole 16 ns. The ``vc_range`` sweep stops the ring
at tt, ss_cold and ss_hot (differential amplitude 0.089 V at tt). The ``osc`` and ``trim`` benches, which start
the ring from an off-balance ``.ic``, oscillate at every corner.

Cause
-----

Two separate faults, found with copies of the bench that also save vbn and stage 1's outputs, run outside CI on
the extracted core.

At Vc 0.70 V the fault is the droop of vbn when en rises. The trim gates switch the ring's tail gate nets from
vss to vbn, and those nets take their charge from the 4.7 pF capacitor on vbn. At tt, code 31, vbn fell from
0.423 V to 0.354 V, and the amplifier brought it back at about 4 mV/ns, the most its 30 uA sinks can drive into
that capacitor. Until then the ring's common mode sat near 1.1 V, where the stage gain is too low for the
ring to grow, and the kick's imbalance of 122 mV was gone by 1.5 ns, before the tails conducted. The ring
started from a residue near 12 ns. The droop at every corner, before and after the fix:

=========  ===================  ===================
Corner     Code 0               Code 31
=========  ===================  ===================
tt         6.8% then 1.2%       16.4% then 1.9%
ss_cold    5.9% then 1.4%       14.9% then 2.4%
ss_hot     6.3%                 15.4%
ff_cold    7.5%                 17.6%
ff_hot     7.8% then 1.2%       18.1% then 1.9%
=========  ===================  ===================

These are the fall of vbn in the first 4 ns after en over its settled level, Vc 0.70 V, from transients of
the macro in the fixture of the ``startup`` bench, saving vbn (the second figures with the balance
capacitors below and the amplifier of commit 97349e0, at the corners where they were run). The budget of the architecture is 5%.

With vcp held at 0 V or 0.25 V and code 31 the ring latches in common mode, which is a separate fault of the
cell (failure note Common-mode latch at start-up with vcp at 0 V).

Fix
---

The ring's tail gate nets now get their charge from the enable edge itself. The trim gates place a cap_cmim
from each bit's ring enable line (ring_on) to vbn, 2^k squares for bit k, and one larger square from en_on to vbn for the base tails, the output buffer's tail and the routes. When en rises these
lines swing to vdd and hand vbn about the charge that the tail nets of that bit draw. The charge drawn follows
vbn, and the charge handed back follows vdd, so the balance varies a little across the corners, but the droop
stays at 1.2 to 2.4% (table above). When en falls, vbn dips by as much and settles again through the replica
loop while the ring is stopped.

The kick is no longer released by en_off. pin_buffer gives a separate output, kick, whose fall is delayed by a
starved inverter (0.15 um by 4 um pull-down into 10 fF) and squared by two inverters; it falls to half of vdd
2.6 ns after en at tt. The ring then starts from the kick's imbalance with the tails already conducting. In
the ``startup`` bench at ss_cold, on an intermediate form of the amplifier with and without the kick line, it
shortened the start at Vc 0.70 V from 3.59 to 3.14 ns at code 0 and from 5.02 to 4.58 ns at code 31.

A larger vbn capacitor was not used. A copy of the bench with the capacitor 112 um square, four times 4.7 pF,
run outside CI at tt and ss_cold, gave a droop of 5.4% and starts in 3.5 and 6 ns, but it slows vbn by the same
factor in the ``vc_range`` sweep. A slew boost in the amplifier was tried and dropped (failure note Ring
stopping while vcp moved).

``signoff sim signoff/tauringtrim.toml startup --corner C`` on commit 67639e0 gives the full-swing times
listed in the characterisation record. Every case at Vc 0.70 V starts, at every corner, in at most 4.56 ns; the
cases with vcp at 0 V, and at 0.25 V at ff_hot, code 31, still latch, so the bench's post prints no figure and
the three start-up rows stay in the pending list.

The squares were 2.3 um and 8.64 um for tail units of 2 um. The tail unit is now 4 um (failure note Common-mode
latch at start-up with vcp at 0 V, and the supply row), and the squares are 3.25 um and 12.22 um, so that their
area follows the tail gate area. With the 4 um tails the case at vcp 0.25 V, code 31, ff_hot starts too (1.13 ns,
``signoff sim`` of ``startup`` at ss_cold and ff_hot on commit ffaacdd). Only the cases with vcp held at 0 V still
latch, and the full run of commit 85a2744 gives the rest.
