Diode switches that let go at the low level
===========================================

The trim's segments weighed 0.76 to 0.98 of their unit count against the base units, so the steps where a
carry ripples were the largest (4.92% at tt and 5.27% at ff_cold from code 15 to 16 in the full run of
commit 58236bb). The base units then had no diode switch while every segment unit had one. Drawing every unit
alike, the base units with a switch held on, did not make the weights equal and slowed the ring by 10 to 31%.

Cause
-----

The diode switch was a p-channel device with its gate at vss and its body at vdd. The low level of an output
is vdd - Vc, 0.25 to 0.56 V above vss, so at the low level the switch's source sits there and its Vsg is below
its threshold, which the body raises further. At the slow corners the switch is off over the lower part of the
swing, the diode's gate stays where the switch let go, and the diode carries less than the replica assumes.
The low level then falls below vcp, the swing grows and the ring slows. The base units, with their gate tied
straight to the drain, had none of this, which is what the segment weights measured.

The runs below are ``signoff sim signoff/tauringtrim.toml trim --corner C --schematic`` on copies of the tree
(schematic core, no wire loads), fitted with the model's trim fit (one weight per segment and the
self-loading term r). The weights are per unit, against the base units.

===========================================  =======  ======  ======  ======  =================================
Cell                                         Corner   f(0)    f(16)   f(31)   Weights, segment 0 to 4
===========================================  =======  ======  ======  ======  =================================
commit b93b27e, base units without switch    tt       1.360   2.194   2.751   0.79 0.91 0.93 0.93 0.93
every unit with a p-channel switch           tt       1.252   2.030   2.576   0.86 0.88 0.90 0.90 0.90
every unit with a p-channel switch           ss_cold  0.760   1.305   1.725   0.89 0.90 0.90 0.90 0.90
every unit with an n-channel switch          tt       1.522   2.691   3.588   0.94 0.99 0.99 0.98 0.98
every unit with an n-channel switch          ss_cold  1.145                   (codes 0 to 22 only)
===========================================  =======  ======  ======  ======  =================================

Frequencies are in GHz. With the n-channel switch, code 0 at ss_cold ran 51% faster than with the p-channel
one, and r fell from 0.0146 to 0.0086 at tt. The ss_cold run of the last cell stopped at code 22, where ck ran
at 2.41 GHz against a ring at 2.40 GHz on the schematic without wire loads.

Fix
---

The diode switch is an n-channel device, 0.15 um a unit in one finger, with its gate on the segment's on line
(vdd for the base units). Its Vgs at the low level is 0.58 to 0.95 V at every corner. The parking device is
0.15 um a unit as well, so that every unit of the trim carries the same switch, parking device and gate bar
(document Layout of the ring core, section Segment rows). At the top of the swing the n-channel switch turns
off and the diode's gate holds near vdd minus a threshold, where the diode carries no current because its
drain is at vdd. On the replica's high side, at vdd, that gate is held only by leakage, and the operating point
of the trim bench at ss_cold failed at code 9 (gmin and source stepping). Every configuration therefore gives
ngspice ``rshunt=1e12``, 1.2 pA at 1.2 V on each node.

Attempts
--------

Each attempt is the ``trim`` bench at five corners on the extracted core, ``signoff sim
signoff/tauringtrim.toml trim -j 5 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` on a copy of the tree with the
change. f(0), f(16) and f(31) are the frequencies of codes 0, 16 and 31 in GHz at Vc 0.80 V. The largest step is over codes 0 to 31, with its codes.
r and the weights are from the model's trim fit (0.007 to 0.015% rms for attempts 2 to 6). CPU is the user
time of the whole command.

1. Every unit drawn alike with the p-channel switch held on in the base units, 16 base units, load unit 0.35
   by 0.25 um (CPU 908 s). The ss_cold run gave no figure, because code 0 ran at 0.43 GHz and the bench's
   12 ns window held only 3 periods.
2. n-channel switches below the segment rows, otherwise as attempt 1 (CPU 857 s). The ss_cold run failed at
   code 9 on its operating point and was run again with ``rshunt=1e12``.
3. 24 base units, load unit 0.3 by 0.28 um, parking device 0.15 um a unit (CPU 1209 s).
4. As attempt 3 with a load unit 0.29 um long (CPU 1223 s).
5. As attempt 3 with a load unit 0.30 um long (CPU 1116 s).
6. As attempt 5 with the two output lines under each segment row 1 um apart instead of 0.5 um, which took
   the coupling between a cell's outputs from 10.7 to 6.7 fF (CPU 1457 s). The ring ran 7% faster, and code 16
   at tt rose to 1.381 GHz.
7. As attempt 6 with a load unit 0.33 um long (CPU 1451 s). This is the delay cell of commit 4718c8b, whose
   full run (commit 6049675, the same circuits) repeats these trim figures.

Attempts 6 and 7 ran beside other simulations on the eight cores, so their CPU time is a little high.

=======  =========  ======  ======  ======  ===================  =======  ==============================
Attempt  Corner     f(0)    f(16)   f(31)   Largest step         r        Weights, segment 0 to 4
=======  =========  ======  ======  ======  ===================  =======  ==============================
1        tt         0.767   1.277   1.620   4.77% (15 to 16)     0.0127   0.79 0.86 0.83 0.88 0.92
1        ss_cold    \-      \-      \-      \-                   \-       no figure (code 0 at 0.43 GHz)
1        ss_hot     0.582   0.966   1.234   4.51% (1 to 2)       0.0117   0.77 0.84 0.82 0.86 0.89
1        ff_cold    1.091   1.805   2.270   5.01% (15 to 16)     0.0141   0.80 0.87 0.83 0.89 0.94
1        ff_hot     1.200   1.990   2.504   4.68% (1 to 2)       0.0145   0.80 0.90 0.86 0.91 0.95
2        tt         0.786   1.441   1.990   5.55% (1 to 2)       0.0049   0.95 0.99 0.98 0.97 0.96
2        ss_cold    0.580   1.085   1.522   5.91% (0 to 1)       0.0039   1.01 1.03 1.02 1.00 0.98
2        ss_hot     0.625   1.142   1.575   5.58% (0 to 1)       0.0051   0.97 1.00 0.99 0.97 0.96
2        ff_cold    1.077   1.959   2.684   5.52% (1 to 2)       0.0055   0.93 0.98 0.98 0.97 0.96
2        ff_hot     1.115   1.981   2.675   5.25% (1 to 2)       0.0067   0.91 0.95 0.95 0.95 0.94
3        tt         0.863   1.344   1.755   3.78% (1 to 2)       0.0039   0.94 0.99 0.99 0.97 0.97
3        ss_cold    0.647   1.025   1.358   3.93% (1 to 2)       0.0031   1.01 1.03 1.02 1.00 0.99
3        ss_hot     0.676   1.051   1.372   3.72% (1 to 2)       0.0041   0.97 1.00 0.99 0.98 0.97
3        ff_cold    1.201   1.859   2.412   3.72% (1 to 2)       0.0045   0.92 0.98 0.98 0.98 0.97
3        ff_hot     1.203   1.828   2.342   3.54% (1 to 2)       0.0054   0.89 0.95 0.95 0.95 0.94
4        tt         0.845   1.316   1.718   3.75% (1 to 2)       0.0040   0.94 0.99 0.99 0.98 0.97
4        ss_cold    0.637   1.010   1.338   3.93% (1 to 2)       0.0031   1.00 1.03 1.02 1.00 0.99
4        ss_hot     0.660   1.027   1.341   3.72% (1 to 2)       0.0041   0.96 1.00 0.99 0.98 0.97
4        ff_cold    1.179   1.824   2.365   3.75% (1 to 2)       0.0046   0.92 0.98 0.98 0.98 0.97
4        ff_hot     1.173   1.780   2.280   3.55% (1 to 2)       0.0055   0.89 0.95 0.95 0.95 0.94
5        tt         0.828   1.289   1.682   3.74% (1 to 2)       0.0040   0.94 0.99 0.99 0.98 0.97
5        ss_cold    0.628   0.995   1.318   3.92% (1 to 2)       0.0032   1.01 1.03 1.02 1.00 0.99
5        ss_hot     0.646   1.004   1.310   3.73% (1 to 2)       0.0041   0.96 1.00 0.99 0.98 0.97
5        ff_cold    1.157   1.790   2.320   3.74% (1 to 2)       0.0046   0.92 0.98 0.98 0.98 0.97
5        ff_hot     1.143   1.735   2.221   3.54% (1 to 2)       0.0055   0.89 0.95 0.95 0.95 0.94
6        tt         0.890   1.381   1.799   3.75% (1 to 2)       0.0042   0.94 0.99 0.98 0.97 0.96
6        ss_cold    0.675   1.067   1.412   3.89% (1 to 2)       0.0033   1.01 1.03 1.02 1.00 0.99
6        ss_hot     0.695   1.077   1.403   3.71% (1 to 2)       0.0043   0.96 1.00 0.99 0.97 0.97
6        ff_cold    1.243   1.916   2.477   3.71% (1 to 2)       0.0048   0.91 0.98 0.98 0.98 0.97
6        ff_hot     1.227   1.856   2.370   3.51% (1 to 2)       0.0057   0.89 0.95 0.95 0.94 0.94
7        tt         0.840   1.302   1.693   3.72% (1 to 2)       0.0043   0.94 0.99 0.98 0.97 0.97
7        ss_cold    0.647   1.021   1.349   3.92% (1 to 2)       0.0035   1.00 1.03 1.02 1.01 0.99
7        ss_hot     0.652   1.009   1.313   3.71% (1 to 2)       0.0044   0.96 1.00 0.99 0.97 0.96
7        ff_cold    1.179   1.815   2.343   3.73% (1 to 2)       0.0050   0.91 0.98 0.98 0.98 0.97
7        ff_hot     1.144   1.727   2.201   3.51% (1 to 2)       0.0059   0.89 0.95 0.94 0.94 0.94
=======  =========  ======  ======  ======  ===================  =======  ==============================

Choice of the base count and the load unit
-------------------------------------------

Attempt 2 gave the terms that set the trim. With equal units the first step is 1/(N (1 + (N + 1) r)) and the
window f(31)/f(0) is (N + 31)/N (1 + N r)/(1 + (N + 31) r). r N, the share of the node capacitance that the
conducting units add, fell from 0.22 to 0.25 with the p-channel switch to 0.06 to 0.11 with the n-channel one,
and the spread of code 16 between ff_hot and ss_cold from 2.01 to 1.83. A wider or narrower unit moves a
frequency scale and r together, and a longer unit moves the scale alone. Scaling attempt 2's fit at each
corner that way, 23 base units gave a first step of 3.9% and 25 a window that leaves code 16 at tt above
1.3125 GHz, so 24 base units were chosen. A unit narrower than 0.3 um cannot stand in columns (its contacts
need dogbone pads) and made the cell 77 um wide, so the unit is 0.3 um wide and its current is set by the
length. With the current taken as W/L, the fit put code 16 at tt at 1.348 GHz for 0.28 um, and attempt 3 gave
1.344 GHz. The length counts for less than W/L says: 0.29 and 0.30 um ran 1.7 and 3.6% above the fit
(attempts 4 and 5), about 2% less frequency for each 0.01 um, and attempt 7 took 0.33 um from that slope after
attempt 6 had made the ring faster. In attempt 7 the largest step is 3.51 to 3.92%, code 0 runs at most at
1.179 GHz (ff_cold) and code 31 at least at 1.313 GHz (ss_hot), and code 16 at tt at 1.302 GHz.

The spread of code 16 between ff_hot and ss_cold was 1.826 in attempt 2, 1.783, 1.762 and 1.744 with load units
0.28, 0.29 and 0.30 um long (attempts 3 to 5), 1.739 in attempt 6 and 1.691 at 0.33 um (attempt 7), so the
longer unit narrowed the spread that the window has to hold. In attempt 1 it was 2.06 between ff_hot and ss_hot
already. The pair was left at 12.6 um by 0.13 um, since the spread no longer set the choice. No fixed load was
added: a fixed capacitance and more units to keep 1.25 GHz move r N along the same trade of first step against
window as the base count does, and cost current besides. The power at the trimmed code at tt is 3.60 mW in
attempt 7.

Weights against the base units
------------------------------

The row compares each segment's fitted weight per unit with one base unit. Runs of the schematic core at one
corner separate the terms: each is ``signoff sim signoff/tauringtrim.toml trim --corner C --schematic`` on a
copy of commit 372c248 with one edit to the netlisted delay cell or to the macro, 145 to 205 s of CPU each
(29 runs, 5258 s in all). In the edits, "identical units" means that every device of the trim, the base units'
included, is written as its unit device times its unit count (ngspice ``m``), so that no unit has other
junctions than another; "ideal" sources are ngspice B sources that give a net its level with no resistance.
The weights are per unit against a base unit; the unit weight is the sum of the five weights over 31 units, and
the spread is the worst departure of a segment's weight per unit from it (the trim bench prints both, as
``unit_weight`` and ``weight_spread_pct``). The schematic runs carry no wire loads (the benches add the core's
estimated ones only where signoff's netlist leaves the core out), so they run faster than the extracted core. The ss_cold run of identical units stopped at a
code where ck ran 0.6% off the ring, so that corner is missing here.

===  ==================================================  =======  ======  ===============================  ======  ======
Run  Edit                                                Corner   f(16)   Weights, segment 0 to 4          Unit    Spread
===  ==================================================  =======  ======  ===============================  ======  ======
1    none, the drawn sizes                               ff_hot   2.875   0.893 0.954 0.953 0.945 0.936    0.940   5.0%
1    none, the drawn sizes                               tt       2.222   0.941 0.996 0.991 0.979 0.966    0.974   3.3%
2    vcp_k, ttail_k and tailb ideal                      ff_hot   2.878   0.894 0.954 0.954 0.945 0.936    0.941   4.9%
3    identical units                                     ff_hot   2.440   0.921 0.921 0.921 0.921 0.920    0.920   0.1%
3    identical units                                     ff_cold  2.540   0.948 0.947 0.948 0.948 0.947    0.948   0.1%
3    identical units                                     tt       1.887   0.946 0.951 0.952 0.951 0.951    0.951   0.5%
3    identical units                                     ss_hot   1.505   0.957 0.956 0.956 0.956 0.956    0.956   0.1%
4    identical units, on lines ideal                     ff_hot   2.440   0.921 0.921 0.921 0.921 0.920    0.920   0.1%
5    identical units, 16 base units                      ff_hot   2.225   0.912 0.912 0.912 0.910 0.909    0.910   0.3%
6    identical units, 32 base units                      ff_hot   2.608   0.926 0.926 0.927 0.926 0.925    0.926   0.1%
7    identical units, no kick devices                    ff_hot   2.453   0.921 0.921 0.921 0.921 0.920    0.920   0.1%
8    identical units, pair twice as wide                 ff_hot   2.015   0.920 0.918 0.918 0.917 0.916    0.917   0.3%
9    identical units, no dummy stage loads               ff_hot   2.533   0.919 0.920 0.920 0.919 0.918    0.919   0.1%
10   identical units, switch 0.6 um a unit               ff_hot   1.771   0.919 0.919 0.919 0.918 0.917    0.918   0.1%
11   identical units, ideal 10 Ohm switches              ff_hot   2.200   0.962 0.962 0.962 0.963 0.965    0.964   0.3%
11   identical units, ideal 10 Ohm switches              tt       1.653   0.963 0.965 0.965 0.966 0.967    0.966   0.3%
11   identical units, ideal 10 Ohm switches              ss_hot   1.303   0.969 0.970 0.970 0.970 0.971    0.970   0.2%
12   identical units, 0.5 fF on segment 0's gate nets    ff_hot   2.440   0.884 0.921 0.921 0.920 0.919    0.919   3.8%
13   switch and parking device one 0.15 um device a      ff_hot   2.737   0.931 0.928 0.925 0.924 0.922    0.924   0.8%
     unit, the rest as drawn
13   the same                                            tt       2.152   0.958 0.956 0.955 0.954 0.953    0.954   0.4%
14   switch one 0.15 um device a unit with segment 0's   ff_hot   2.651   0.930 0.926 0.925 0.923 0.925    0.925   0.6%
     drawn junctions (1.005e-13 m2, 1.34 um)
15   switch one 0.3 um device a unit with the drawn      ff_hot   2.462   0.929 0.926 0.925 0.923 0.924    0.924   0.5%
     junctions of a 0.3 um switch (1.02e-13 m2,
     1.28 um)
16   as run 15, parking device too                       ff_hot   2.442   0.925 0.921 0.920 0.918 0.917    0.918   0.8%
16   as run 15, parking device too                       tt       1.917   0.956 0.950 0.948 0.947 0.946    0.947   0.9%
===  ==================================================  =======  ======  ===============================  ======  ======

Frequencies are in GHz, at Vc 0.80 V. The fit's rms error is 0.006 to 0.022% in every run.

Two terms are seen.

* A factor common to the five segments, which is the trim law's and not the units'. With identical units and
  ideal bias and on lines (runs 3 and 4) every segment weighs 0.920 of a base unit at ff_hot, 0.948 at
  ff_cold, 0.951 at tt and 0.956 at ss_hot. It does not come from the kick devices, the pair or the dummy stage
  loads (runs 7 to 9), nor from a fixed conductance beside the units: such a term x0 would give a weight of
  N / (N + x0), 0.886 with 16 base units and 0.940 with 32 for the x0 of 2.1 units that 24 need, where runs 5
  and 6 give 0.910 and 0.926. So over the 32 codes the frequency rises less than f = a x / (1 + r x) says for
  units that all weigh alike, more so at the fast corners, and a fit that holds the base count fixed reads
  that as segments lighter than base units. The codes of runs 3 fit within 0.01% rms as well with every
  weight at its unit count and the law f = a x^g / (1 + r x), g being 0.865 (ff_hot) to 0.929 (ss_hot). With
  ideal switches in place of the n-channel ones (run 11) the factor is 0.964 at ff_hot, 0.966 at tt and 0.970
  at ss_hot; a switch four times as wide a unit leaves it where it was (run 10). Since ideal switches still
  leave every segment 3.1 to 3.8% off its unit count at those corners, no switch brings this row within 3% at
  every corner on the schematic.
* A spread between segments, from the switch and parking device, which are one device a segment and not one a
  unit. Segment 0's switch is one 0.15 um finger with contact pads on both sides, twice the junction a unit of
  the wider ones (1.005e-13 m2 against 0.51e-13 m2 a unit for segment 4 in the extraction), and its diode-gate
  nets carry 0.69 fF of wire for one unit (against 0.21 to 0.24 fF a unit for segment 4 and the base units).
  0.5 fF more on those nets takes 4% off segment 0's weight at ff_hot (run 12). With the switch and parking
  device written as one device a unit the spread falls from 5.0 to 0.8% at ff_hot and from 3.3 to 0.4% at tt
  (runs 1 and 13). On the extracted core (the trim bench's printed figures in the clean-clone CI check of commit
  8a193d7, the circuits of commit 372c248) the spread is 3.54% at tt, 3.37% at ss_cold, 2.61% at ss_hot,
  6.05% at ff_cold and 5.86% at ff_hot, with segment 0 the lightest at tt and the fast corners and segment 1
  the heaviest at the slow ones; the unit weight there is 0.970, 1.001, 0.971, 0.971 and 0.940.

One device a unit costs frequency, since every unit then carries the junctions that segment 0's switch has
today: 7.8% at code 16 at ff_hot with padded 0.15 um devices (run 14), 14.4% with 0.3 um ones (run 15) and
13.7% at tt with the parking device as well (run 16). The layout script stands no finger narrower than 0.3 um
in a column, since its contact pads are wider than the finger, and by the script's contact reach a padded
0.15 um device takes 1.08 um of a row, so the 48 units on each side of the upper segment row would need 104 um
against a cell 46.4 um wide. 0.3 um devices stand in columns of four, 1.02 um a column, but the twelve columns
on each side of the upper row do not fit in the gaps between its groups; by the count of columns against the
switches drawn now the cell would widen by about 20 um (an estimate, not drawn). The 14% would then have to come
back from a load unit near 0.26 um long (at the 2% for each 0.01 um of attempts 4 and 5), whose corner span is
wider. None of this was drawn or run on the extracted core.

Still open
----------

The row stays unmet with its best figure, the worst corner of the full run of commit 6049675: 3.44% at ss_cold,
4.18% at ss_hot, 6.44% at tt, 8.76% at ff_cold and 11.55% at ff_hot. The common factor is the trim law's (runs 3
to 11 above): identical units with ideal switches still leave 3.1 to 3.8% at tt, ss_hot and ff_hot, and the
switch the cell needs leaves 5 to 8%. The spread between segments, which is what equal units can mend, is 2.61
to 6.05% on the extracted core and 0.4 to 0.8% on the schematic with one switch and parking device a unit; the
trim bench prints it beside the row's figure. The steps do not hang on it: with every segment of the same
run at its unit weight, the fit gives a largest step of 3.41 to 3.84% (codes 0 to 1) against the measured 3.51
to 3.92% (codes 1 to 2), on the codes printed in the clean-clone CI check of commit 8a193d7.
