Dummy fingers carrying a net's junction area
============================================

The first drawn delay cell closed every row with a dummy finger that shared the row's end strip, its gate and
outer strip tied to that strip's net. Where a row ended on an output, as the pair and switch rows do, the
dummy was a device with drain, gate and source on outp or outn.

Cause
-----

LVS drops such a device, but the extracted netlist keeps it, and Magic's extraction gave it the junction area
and perimeter of the whole net as well: 39.7 um2 and 513 um on outp, while the output strips of all the other
devices come to 13 um2 and 143 um. The tail dummy did the same on the tail node. In the ``core_ring`` bench at
tt the ring ran at 0.44 GHz; with the dummies' areas set to zero by hand in the same netlist it ran at 0.58
GHz.

Fix
---

A row that ends on a signal strip gets its dummy on an island of its own, with gate and diffusion on the rail
(vss or vdd), after a 0.21 um break in the diffusion. The lump now falls on a rail dummy, and outp and outn
carry 13 um2 and 143 um each.
