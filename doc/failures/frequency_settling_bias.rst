Frequency read high after a short settle
========================================

The ``osc`` bench at tt gave 1.2973 GHz over 2 to 10 ns, while the same deck run for 60 ns gave 1.2954 GHz
over 40 to 60 ns. Every free-running bench measures after a settle of 2 ns, so each of their frequencies read
about 0.15% high at tt and at ss_cold.

Cause
-----

The ring starts from an off-balance ``.ic`` with its bias at the operating point of a stopped ring. Once it
swings, the gates of the loads on vcp take a different mean charge, and vcp falls by about 1.1 mV in the
first nanosecond. The fixture's 2 kOhm then refills vcp and the gate capacitance behind it with a time
constant of about 6 ns, so the frequency falls back over some 30 ns. vbn and the supply move by less than
0.3 mV and settle within a few nanoseconds.

Fix
---

The fixture can tie vcp to its source through a 1 Ohm switch until 1.5 ns (``tied = 1``), which the
free-running benches set. The start-up benches leave it at 0, since there the dip of vcp is part of what
they measure. With the tie, the bias at a 2 ns settle is +0.004% at tt and -0.024% at ss_cold, at no extra
CPU time. Lengthening the settle instead would have added about 16 ns to every run for a bias of 0.02%.
