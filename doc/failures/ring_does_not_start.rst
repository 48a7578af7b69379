Redrawn ring does not start
===========================

In the full run of commit 901a38a on the extracted core, the ``startup`` bench gave no figure at any corner.
After en rises, p4 and n4 fall together and stay equal: at tt, code 31, Vc 0.70 V they are both 1.076 V at
10 ns, and with vcp held at 0 V both sit at 1.18 V for the whole 16 ns. The ``vc_range`` sweep stops the ring
at tt, ss_cold and ss_hot (differential amplitude 0.089 V at tt). The ``osc`` and ``trim`` benches, which start
the ring from an off-balance ``.ic``, oscillate at every corner.

Cause
-----

Not settled. The cell changed in several ways at once: a minimum-length pair, no n-channel diode switches,
wider load units, 16 base units and the redrawn wiring. The same bench at tt on the core's schematic with no
wire load gave no figure either (its post found 7 half periods after the start and no oscillation), so the
wiring alone is not the cause. A pair of 16 um by 0.25 um and a kick device three times wider, each in a copy of commit 901a38a's tree with
that change alone (``signoff sim`` of ``startup`` at tt on the extracted core), did not start it either.

A copy of the bench that also saves vbn and stage 1's outputs, run at tt on the extracted core of commit
68b9f35 outside CI, shows two separate failures:

- At code 31 and Vc 0.70 V the kick holds stage 1 122 mV off balance before en rises, but the imbalance is
  gone by 1.5 ns, while vbn droops from 0.423 V to 0.354 V at enable (16%, against the 5% droop budget that the
  design review gives switching the ring's tail gate nets, row DR3) and recovers at about 4 mV/ns. The ring then
  stays balanced to the millivolt until about 12 ns and starts from numerical noise.
- With vcp held at 0 V and code 31 the ring latches in common mode: stage 1's outputs sit at 0.45 V and stage
  4's at 1.18 V, with no differential signal, the state of the failure note Common-mode latch at start-up with vcp at 0 V.

Fix
---

Not fixed; the start-up and vc_range rows stand in signoff/pending.
