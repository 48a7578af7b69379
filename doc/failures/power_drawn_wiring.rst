Power over its row on the drawn core
====================================

In the full run of commit 901a38a on the extracted core, the power at the trimmed code at tt was 4.468 mW
against 4.4 mW. On the schematic core before the redraw it was 3.36 mW.

Cause
-----

The drawn wiring roughly doubles the node capacitance that the estimates assumed (39 to 49 fF a ring net
against 8 to 11 fF), and the ring is centred by current, so the load unit grew from 0.25 um to 0.37 um. The
diode-gate wiring of every switched-on segment adds to the output on top of that (failure note Diode-gate
wiring bends the trim).

Fix
---

The diode-gate nets were redrawn (0.7 to 3.5 fF) and then the output wiring (31 to 38 fF a ring net), and the
load unit went back to 0.35 um. The full run of commit 85a2744 gives the power at the trimmed code at tt in the
characterisation record, under the row.
