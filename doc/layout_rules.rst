Own layout rule checks
======================

Two scripts of the project measure the drawn ring core against the latch-up rule LU.b and the wide-line
spacing rules, beside the kit's full DRC deck that sign-off runs. Both use the klayout Python module and read a
GDS and its top cell. They print their figures as ``name = number`` lines on stdout and each violation, with its
place in um, on stderr.

Rules
-----

LU.b asks that every point of an N+ area outside a well lies within 20 um of a substrate tie. The layers and
derivations are those of the kit's KLayout DRC deck. An N+ area is Activ (1/0) outside pSD (14/0) and
nSD.block (7/21), in the p-well. The p-well is the layout's extent less NWell (31/0), PWell.block (46/21) and
the border of DigiSub (60/0). A substrate tie is Activ under pSD in the p-well.

The space beside a wide line must be at least the following, where the line is wider than the given width and
the two face each other over more than the given run.

========  ========================  ============  =======  =======
Rule      Layer                     Wide line     Run      Space
========  ========================  ============  =======  =======
M1.e      Metal1 (8/0)              0.3 um        1 um     0.22 um
M1.f      Metal1                    10 um         10 um    0.6 um
Mn.e      Metal2 to Metal5          0.39 um       1 um     0.24 um
Mn.f      Metal2 to Metal5          10 um         10 um    0.6 um
TM2.bR    TopMetal2 (134/0)         5 um          50 um    5 um
========  ========================  ============  =======  =======

Metal2 to Metal5 are 10/0, 30/0, 50/0 and 67/0. TopMetal2 inside IND (27/0) is not taken as a wide line. The
tests compare these layers and values with the kit's own layer definitions and rule values.

Figures
-------

=========================  ==========  =====================================================================
Figure                     Script      Meaning
=========================  ==========  =====================================================================
lu_b_max_distance_um       lu_b        largest distance from a point of N+ in the p-well to the nearest tie
lu_b_violations            lu_b        N+ areas with a part more than 20 um from every tie
LAYER_wide_margin_um       wide_space  least space beside a wide line less the rule's space, for metal1 to
                                       metal5 and topmetal2
wide_space_margin_um       wide_space  least of the layer margins
wide_space_violations      wide_space  spaces under a rule, one for each merged marker
=========================  ==========  =====================================================================

A margin looks only 1 um past each rule's space, so 1.000 means that no wide line on that layer has a
neighbour nearer than that. The rules hold when lu_b_max_distance_um is at most 20, both counts are 0 and
wide_space_margin_um is at least 0.

=======  ============================================================================================
Exit     Meaning
=======  ============================================================================================
0        the rule holds
1        the rule is broken
2        the file is missing or unreadable, the top cell is not in it, or the layers the rule needs
         hold no shapes (Activ with N+ in the p-well for LU.b, any of the six metals for spacing)
=======  ============================================================================================

Use
---

``make rules`` runs both scripts on ``build/layout/ring_core.gds`` with top cell ``ring_core``, and fails when
either fails, a missing layout included. ``RULES_GDS`` and ``RULES_TOP`` name another layout. The command lines
that print the figures are:

::

  python3 -m tauringtrim.rules.lu_b build/layout/ring_core.gds ring_core
  python3 -m tauringtrim.rules.wide_space build/layout/ring_core.gds ring_core

They are not benches of a sign-off configuration, because signoff's command benches must read the simulated
netlist and these scripts read the layout. ``make test`` runs ``make rules`` instead and fails on a violation.

Limits of the checks
--------------------

A tie need not carry a contact, and isolated p-wells count as substrate, as in the kit's deck. Distances for
LU.b are taken from every point of the N+ areas, by growing the ties with a 256-sided polygon whose corners
lie on the circle, so a distance reads high by at most 0.01% and a nanometre. Spaces are measured between
edges with no shielding, so a notch between two parts of one polygon counts. Only the drawing datatypes are
read, and LU.a and TopMetal1 are not checked.

Results
-------

On the drawn core, the CI check of commit 0640f68 (``make rules`` inside ``make test``) printed
lu_b_max_distance_um = 16.730 and wide_space_margin_um = 0.230 (Metal2), with no violations. The clean-clone
CI check of commit 6049675, on the core with its switch rows, printed 9.650 um and 0.130 um (Metal2), with no
violations. The other figures
below are from the command lines above, timed with ``/usr/bin/time`` at commit b9b7916 on a shared 8-core
machine, before the core was drawn.

On the synthetic layout of ``tests/synthetic_core.py`` (320 transistors in eight rows, 60 um by 48 um), three runs
each took 0.56 to 0.58 s of wall time for lu_b and 0.21 to 0.26 s for wide_space, of which importing klayout
takes about 0.25 s. That layout gives lu_b_max_distance_um = 3.400 and wide_space_margin_um = 0.030 with no
violations.

The kit's SRAM macro RM_IHPSG13_1P_64x64_c2_bm_bist (784 um by 65 um, about 44000 gate areas) passes both, with
lu_b_max_distance_um = 8.920 and wide_space_margin_um = 0.000 (a Metal1 space of exactly 0.22 um). lu_b took
27 s there and wide_space 5.4 s.
