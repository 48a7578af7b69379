Redrawn ring does not start
===========================

In the full run of commit 901a38a on the extracted core, the ``startup`` bench gave no figure at any corner.
After en rises, p4 and n4 fall together and stay equal: at tt, code 31, Vc 0.70 V they are both 1.076 V at
10 ns, and with vcp held at 0 V both sit at 1.18 V for the whole 16 ns. The ``vc_range`` sweep stops the ring
at tt, ss_cold and ss_hot (differential amplitude 0.089 V at tt). The ``osc`` and ``trim`` benches, which start
the ring from an off-balance ``.ic``, oscillate at every corner.

Cause
-----

Not found. The cell changed in several ways at once: a minimum-length pair, no n-channel diode switches, wider
load units, 16 base units and the redrawn wiring. The same bench at tt on the core's schematic with no wire
load gave no figure either (its post found 7 half periods after the start and no oscillation), so the
wiring alone is not the cause. A pair of 16 um
by 0.25 um and a kick device three times wider, each on the extracted core at tt, did not start it either. A
stable common-mode state with a small-signal gain under what four stages need would fit these runs.

Fix
---

Not fixed; the start-up and vc_range rows stand in signoff/pending.
