Trim window against the corner span
===================================

After the output wiring was redrawn (ring nets of 31 to 38 fF), the ring ran 13 to 16% faster at every corner and
code 16 at tt rose to 1.475 GHz, above the centred row's 1.3125 GHz. Slowing the cell until code 16 at tt lies in
that window leaves code 31 at ss_cold well under 1.25 GHz, so the centred row and the trimmed row at ss_cold
cannot both hold with this cell.

Cause
-----

Code 31 at ss_cold must reach what code 16 gives at tt. The osc bench at codes 0, 16 and 31 on the extracted core
of commit 1d3e8d4 gives:

=========  =========  =========  =========
Corner     Code 0     Code 16    Code 31
=========  =========  =========  =========
tt         0.900      1.475      1.835
ss_cold    (short)    1.035      1.284
ff_hot     1.270      2.116      2.654
=========  =========  =========  =========

Frequencies are in GHz. At ss_cold code 31 runs 1.24 times faster than code 16, while tt runs 1.43 times faster than
ss_cold at the same code. Code 31 at ss_cold is therefore at most 0.87 times code 16 at tt, and with code 16 at
tt at 1.3125 GHz it lies near 1.14 GHz, 9% short of 1.25 GHz. A single load unit's current differs by only 1.33
between tt and ss_cold (``load_unit`` bench); the rest is the slow-corner deficit of the minimum-length pair that
the failure note on the first ring describes.

The same deck run directly in ngspice on copies of the tree of that time (the redrawn output wiring) with one
size changed gave the ratio of code 31 at ss_cold to code 16 at tt as follows:

============================  =======  ===================================
Change                        Ratio    Largest step seen (ff_hot, 0 to 1)
============================  =======  ===================================
none (pair 12 um by 0.13 um)  0.870    4.1%
16 base units to 12           0.884    5.9%
16 base units to 10           0.890    7.4%
pair 14 um by 0.2 um          0.896
pair 16 um by 0.25 um         0.906
pair 16 by 0.25, tail 2.6 um  0.912
pair 20 um by 0.3 um          0.910
============================  =======  ===================================

The trimmed row needs 0.924 (1.2125 GHz against 1.3125 GHz), and code 31 at 1.25 GHz needs 0.952. Fewer base
units buy little, because each added unit also adds its own capacitance, and they enlarge the first steps. A
longer pair removes part of the deficit but not enough.

Fix
---

Not fixed. The cell keeps the minimum-length pair and is centred for the trim window instead of for code 16 at
tt. A load unit of 0.35 um, a pair of 12.6 um and a tail unit of 4 um (which also lifted the ratio above to
about 0.9) put code 31 at ss_cold at 1.292 GHz and code 0 at ff_hot at 1.235 GHz in the full run of commit
c58ba77. Every corner then trims to within 2.04% of 1.25 GHz, the mismatch samples to within 3%, and code 16 at
tt runs at 1.432 GHz, which leaves the centred row unmet. The same run gives the largest step as 4.50 to 5.27%:
with 16 base units the first unit alone is near 4%, and 18 or 20 base units, which make the steps smaller,
narrow the window until it no longer holds 1.25 GHz at both ends (the osc deck run directly in ngspice on
copies of commit 67f2952 at codes 0, 1, 2 and 31: 18 units gave code 31 at ss_cold 0.964 times code 0 at ff_hot and steps of 3.7 and 4.5%,
20 units 0.921 and 3.2 and 4.0%).

Resolved by the n-channel diode switch
--------------------------------------

The deficit came mostly from the p-channel diode switches, which let go of the diode gates near the low
level at the slow corners (failure note Diode switches that let go at the low level). With n-channel switches
the spread of code 16 between ff_hot and ss_cold fell from 2.01 to 1.83 and the self-loading r N from 0.22 to
0.25 to 0.06 to 0.13. With 24 base units of 0.3 by 0.33 um, code 16 at tt runs at 1.302 GHz, code 31 at
ss_hot at 1.313 GHz and code 0 at ff_cold at 1.179 GHz, with the largest step at 3.92% (attempt 7 of that note,
the trim bench at five corners on the extracted core).
