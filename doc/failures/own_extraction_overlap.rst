Own extraction faster than Magic's
==================================

The first own extraction of ``ring_core`` gave its devices ``pre_layout=0``, as signoff gives the devices of
Magic's netlist. In the ``osc`` bench at tt it ran at 0.6436 GHz at code 16 and Vc 0.80 V, 9.7% above the
0.5869 GHz of Magic's netlist, read from ``osc.txt`` over 4 periods in both runs.

Cause
-----

``pre_layout=0`` shortens the kit's gate overlap by 9 nm, on the understanding that the extraction holds the
coupling of the gate to its contacts. Magic's netlist holds little of it (0.35 fF between the gate and the
drain of a 16 um pair device). Magic's drawn fingers also carry 25 to 35% more junction area on the ring nets
than the kit's estimate for the same ng, which slows its ring.

Fix
---

The own extraction keeps the kit's default ``pre_layout=1``. It then runs at 0.5917 GHz, 0.8% above Magic's.
The remaining agreement rests on the two differences above cancelling, as the document Layout of the ring
core, section Own extraction, describes.
