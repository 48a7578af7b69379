vbn droop at enable at the top of the Vc range
==============================================

The design budget allows a fall of vbn of at most 5% when en rises. The ``standby`` bench, which holds en low from a
settled state and raises it at 2 ns, gave at most 1.51% at code 16 and Vc 0.80 V and at most 0.88% at code 0 and
Vc 0.70 V over the five corners, but 8.99% at ff_cold and 12.68% at ff_hot at code 31 with Vc 0.25 V below the
supply, with 4.41% at tt, 2.66% at ss_cold and 1.65% at ss_hot (``signoff sim`` of commit 11ae853 at every corner).
Start-up was not held up by it. The startup bench with vcp at 0.25 V, the same top of the range, reached full
swing within 6.05 ns at every corner (full run of commit c58ba77).

With 24 base units
------------------

The balance capacitor of the base tails then followed the base count (xschem/units.py). ``make standby`` on
commit 4718c8b gave a fall of vbn of at most 1.04% at code 16 and Vc 0.80 V, and at code 31 with Vc 0.25 V
below the supply 2.89% at tt, 2.49% at ss_cold, 0.50% at ss_hot, 6.67% at ff_cold and 6.55% at ff_hot, against
the 5% budget. Standby current at code 16 and Vc 0.80 V was 0.66 to 1.20 mA. The run took 176 s of CPU.

The sleep pin of commit d45f37f left the figures about where they were. Each row below is ``signoff sim
signoff/tauringtrim.toml standby --corner C`` on commit d45f37f, one corner at a time.

=========  ==================  =================  ===========================  =======
Corner     Code 16, Vc 0.80 V  Code 0, Vc 0.70 V  Code 31, Vc = vdd - 0.25 V   CPU
=========  ==================  =================  ===========================  =======
tt         0.61%               0.71%              2.80%                        35 s
ss_cold    0.81%               0.51%              2.40%                        34 s
ss_hot     0.55%               0.65%              0.47%                        34 s
ff_cold    0.95%               0.77%              6.64%                        33 s
ff_hot     0.86%               1.06%              6.47%                        33 s
=========  ==================  =================  ===========================  =======

Cause
-----

When en rises, the ring's tail gate nets are charged from vbn, and the charge-balance capacitors in the trim
gates, driven by the same edges (en_on for the base tails, each bit's ring_on for its tails), hand vbn back a
charge of their own. Whatever is left over is taken from the replica amplifier's 4.7 pF compensation capacitor
and the gates on vbn, and the replica loop returns it only over tens of nanoseconds.

At ff_hot, code 31 and Vc 0.25 V below the supply, vbn stands at 0.408 V before enable. It rises to 0.422 V by 2.5
ns, because en_on's edge on the base capacitor leads the base tails' draw, and then falls to 0.382 V at 3.5 ns as
the bit lines rise and the ring starts. It is back at 0.391 V at 10 ns and 0.399 V at 40 ns. The supply current
rises from 2.4 to 11 mA, and the fixture's 1 Ohm then lowers vdd by 9 mV, so vbn settles below its level before.
When the tails conduct, their drains fall from 0.94 V to about 0.13 V, which takes further charge from vbn through
the tails' gate-drain capacitance. These figures are from a 40 ns transient of the standby deck's code-31 case at
ff_hot on commit d45f37f with more nodes saved (scratch run, 40 s of CPU, not kept).

The charge was measured with vbn held at its level before enable by a source in place of the amplifier's output.
The charge that the source gave vbn in the 10 ns after en rose was integrated, once with the balance
capacitors of commit d45f37f and once with them removed (standby deck at code 31 and Vc 0.25 V below the supply,
scratch runs of about 14 s of CPU each).

=========  ===========  ==================  ======================  ==========
Corner     vbn before   Drawn by the tails  Returned by capacitors  Short
=========  ===========  ==================  ======================  ==========
tt         0.436 V      1.118 pC            0.988 pC                0.130 pC
ss_cold    0.492 V      1.156 pC            1.033 pC                0.123 pC
ss_hot     0.412 V      1.004 pC            1.033 pC                -0.029 pC
ff_cold    0.459 V      1.270 pC            0.931 pC                0.339 pC
ff_hot     0.408 V      1.198 pC            0.936 pC                0.262 pC
=========  ===========  ==================  ======================  ==========

Two things make the fast corners short. The draw per volt of vbn is 2.77 and 2.93 pF there against 2.35 to
2.56 pF at the other corners. The capacitors return about 10% less at the fast corners than at the slow ones
in spite of the higher supply, because the fast corners run the MIM capacitance 10% low (cap bcs) and the slow
ones 10% high (cap wcs). The base capacitor was also smaller per tail unit than the bit capacitors (212 um2 for
96 ring tail units and the output buffer's tail, against 10.6 um2 for every four). With code 0 at ff_cold the
base tails drew 0.541 pC against 0.363 pC returned (33% short), while the bit tails of code 31 drew 0.729 pC
against 0.568 pC (22% short).

The droop follows the shortfall. Scaling the area of every balance capacitor by s in copies of the deck gave
6.47, 4.43 and 2.41% at ff_hot for s of 1, 1.1 and 1.2, and 6.64, 3.08 and 1.41% at ff_cold for s of 1, 1.2 and
1.3, about 20% of droop per pC short (scratch runs of the code-31 case, 12 ns, about 15 s of CPU each). Past
the point of balance the largest fall is an early dip of about 0.5% at 2.2 ns, before en_on has risen.

Fix
---

Each balance capacitor is made of unit squares of 3.49 um, 2^k for bit k as before and now one for each of the
24 base units in place of a single 14.57 um square. The unit square has 1.15 times the area of the 3.25 um
square it replaces. With the charges above it returns about 90% of what four tail units draw at ff_cold and
125% of it at ss_hot, which leaves room under the budget at the fast corners, where a fall is what counts. The
MIM area for the balance rises from 540 to 670 um2. The change is commit 3dc96ee (xschem/trim_gates.py).

Attempts
--------

Only one change was needed. Attempt 1 is the fix above, and every row is ``signoff sim
signoff/tauringtrim.toml standby --corner C`` on commit 3dc96ee.

=========  ==================  =================  ===========================  =======
Corner     Code 16, Vc 0.80 V  Code 0, Vc 0.70 V  Code 31, Vc = vdd - 0.25 V   CPU
=========  ==================  =================  ===========================  =======
tt         0.60%               0.71%              0.49%                        33 s
ss_cold    0.46%               0.51%              0.42%                        33 s
ss_hot     0.55%               0.65%              0.47%                        32 s
ff_cold    0.67%               0.77%              2.13%                        36 s
ff_hot     0.86%               1.06%              1.16%                        34 s
=========  ==================  =================  ===========================  =======

The fall at the top of the range is 2.13% at ff_cold and 1.16% at ff_hot, and 2.13% is the largest over every
case and corner. The standby current does not change.

vbn now rises further when en rises. The largest rise over the three cases is 11.4 to 13.1% of the level before
(13.1% at ff_hot, code 0, Vc 0.70 V) against 7.6 to 8.8% on commit d45f37f, from the same standby runs. At code 16
and Vc 0.80 V vbn is back within 1% of its settled level 24 ns after en at ff_hot and 28 ns after at ss_hot,
against 18 and 19 ns before (100 ns runs of that case of the standby deck on both commits, scratch, 50 to 61 s
of CPU each). The ring therefore runs fast for some 25 ns after enable. No row of the sign-off limits that.

The other rows were run on the fix. ``loop``, ``startup`` and ``jitter`` ran on commit b7d4181, which carries
the circuit of commit 3dc96ee and the loop bench's break found by net name, and the others on commit 3dc96ee.
The figures before the fix are from the same benches on commit d45f37f (the loop bench with that break).

=========  =========  ===================================  ===================================  ========
Bench      Corner     Before                               With the fix                         CPU
=========  =========  ===================================  ===================================  ========
startup    tt         3.12, 4.53 and 2.26 ns               2.82, 2.45 and 2.14 ns               99 s
startup    ss_cold    4.60, 9.57 and 4.05 ns               4.34, 5.28 and 3.74 ns               96 s
startup    ss_hot     \-                                   5.52, 3.55 and 3.02 ns               92 s
startup    ff_cold    \-                                   1.89, 1.81 and 1.63 ns               107 s
startup    ff_hot     2.75, 2.78 and 1.40 ns               1.40, 1.59 and 1.44 ns               100 s
loop       tt         79.75 deg                            79.94 deg                            18 s
loop       ss_cold    79.72 deg                            79.87 deg                            19 s
loop       ff_hot     79.18 deg                            79.44 deg                            29 s
replica    tt         \-                                   2.30 mV                              8 s
replica    ss_cold    \-                                   0.38 mV                              9 s
replica    ff_hot     \-                                   10.57 mV                             8 s
osc        tt         1.3029 GHz                           1.3029 GHz                           23 s
jitter     tt         \-                                   0.337 ps                             41 s
=========  =========  ===================================  ===================================  ========

The startup figures are the worst of codes 0 and 31 at Vc 0.70 V, with vcp held at 0 V and with vcp held at
0.25 V, against 20 ns. The loop figures are the least phase margin over Vc and code, against 60 deg. The replica
and jitter figures come from operating points with the balance capacitors' lines standing still, so they were
run on the fix only. The CPU column is for the run with the fix. The runs before the fix took 98 s (tt), 97 s
(ss_cold) and 100 s (ff_hot) for startup, 28 s for loop at ff_hot, 17 and 19 s for loop at tt and ss_cold, and
22 s for osc.

The loop bench's operating point, with en high, fails at tt and ss_cold on both commits and at ss_hot and
ff_cold on commit b7d4181, where those two were also run (gmin stepping, source stepping and the transient
operating point all fail, 80 to 129 s of CPU before the error). The tt and ss_cold
loop figures above are therefore from copies of the two trees with the pin buffer's ready input tied to vdd.
With en high the bias-ready timer holds ready at vdd, and ready drives only the pin buffer's enable gate, whose
outputs stand at the rails, so the operating point and the loop gain are those of the macro. At ff_hot the
bench converges as it stands.
