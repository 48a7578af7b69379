Slow-corner deficit of the first ring
=====================================

The first ring had a 16 um by 0.13 um pair and tail units of 0.5 um by 0.2 um. At code 16 and Vc 0.80 V it ran
1.40 times slower at ss_cold than at tt, while a single load unit's current differs by only 1.29 between the two
corners. The slow corner then reached 1.25 GHz only above code 31 once tt was centred at code 16, so no code
window was left for mismatch.

Cause
-----

At ss_cold the crossing common mode of a ring cell is about 0.74 V. The short pair sits in the kit's reverse
short-channel region, where its threshold is highest, so the tail node fell to about 0.09 V at the crossing and
the tail left saturation. The ring cells then drew less than the fully steered replica set, and the deficit grew
with lower temperature and supply.

Fix
---

The pair is 0.3 um long (16 um, 8 fingers, later 13.5 um), where the NMOS threshold is lower than at 0.13 um,
and the tail unit is 0.3 um long (1.0 um wide, later 1.5 um). The tt to ss_cold ratio at code 16 fell to 1.30, close to the load unit's own spread, and
code 31 at ss_cold now lies above tt's code 16.

The figures above come from ring-only runs with an ideal replica loop, made while sizing and not kept in the
project. The figures of the final cell are those of the ``trim`` bench at each corner.
