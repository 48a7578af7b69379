Characterisation record
=======================

The figures below come from the schematic, with the kit's junction areas and estimated wire loads. Each
section names the runs that made its figures. Runs named ``signoff sim`` were made with
``signoff sim -j 1 signoff/tauringtrim.toml BENCH --corner CORNER`` on this branch. Runs named as the CI
check are from ``bash .ci/run`` on a clean clone of commit 885a9ff, read from the benches' logs in
``build/signoff/tauringtrim/spec``; they predate the stage-load change below.

Load unit
---------

One diode and one bias PMOS of the delay cell at Vsg = Vsd = 0.80 V. The ``load_unit`` bench instantiates
the netlisted ``delay_cell`` with its pair, tails and kick devices off and outp held 0.80 V below vdd, and
switches segment 0 off and on. The difference of the two currents is one bias unit on vcp0 and one diode
unit, so the unit size is read from the cell itself. From ``signoff sim`` of ``load_unit`` at every corner:

========  ==========
Corner    Current
========  ==========
tt        15.59 uA
ss_cold   11.53 uA
ss_hot    12.06 uA
ff_cold   22.14 uA
ff_hot    21.82 uA
========  ==========

These equal the earlier deck's figures, which had the devices typed out, to 1 nA. The span of the unit is 1.92
between ss_cold and ff_cold. The narrow, short unit spreads more than a wide one (about 1.6 at 1 um fingers),
and it was kept for its lower self-loading.

Frequency measurement
---------------------

Every free-running bench starts the ring from an off-balance ``.ic`` with the bias at the operating point of a
stopped ring, and measures over the whole periods after a settle of 2 ns. Once the ring swings, the loads' gates
on vcp take a different mean charge and vcp falls by about 1.1 mV within the first nanosecond. The fixture's
2 kOhm refills it with a time constant of about 6 ns. vbn and the supply move by less than 0.3 mV.

The bias below is the frequency over 8 ns after the settle against that over 40 to 60 ns, at code 16 and
Vc 0.80 V. It is from the ``osc`` deck run for 60 ns at tt and at ss_cold, with vcp, vbn and the supply
saved, and from the same deck run for 30 ns with vcp tied to its source until 1.5 ns. The steady frequency
was 1.29540 GHz at tt and 1.01269 GHz at ss_cold, before the stage-load change.

==========  ===========  ===========  ===========  ===========
Settle      tt           ss_cold      tt, tied     ss_cold, tied
==========  ===========  ===========  ===========  ===========
2 ns        +0.146%      +0.136%      +0.004%      -0.024%
4 ns        +0.120%      +0.122%      +0.002%      -0.007%
6 ns        +0.095%      +0.101%      +0.001%      -0.002%
10 ns       +0.057%      +0.062%      0.000%       +0.001%
15 ns       +0.025%      +0.030%
20 ns       +0.011%      +0.013%
30 ns       +0.002%      +0.002%
==========  ===========  ===========  ===========  ===========

A settle long enough for 0.02% would have added about 16 ns to every run, more than twice the CPU time of the
frequency benches. The fixture therefore ties vcp to vctl through a 1 Ohm switch until 1.5 ns (``tied = 1``),
which ``osc``, ``supply``, ``trim`` and ``mc`` set. The ``startup`` bench leaves it off, because there the dip
of vcp is part of the start-up. With the tie and the shortest window a bench uses (four periods), the bias is
+0.006% at tt and -0.045% at ss_cold. At ss_cold the rest is vbn, which recovers through the replica loop.

The transient's maximum step is 10 ps, and the step count is set by it alone (1014 accepted points and one
rejected in a 10 ns run). At 20 ps the gear method damps the ring and every frequency reads low. Against
10 ps, at codes 0, 16 and 31 (same deck, tied, 10 ns, before the stage-load change):

========  =========  =========  =========  ======================
Corner    Code 0     Code 16    Code 31    Step 1 to 2 (10 ps)
========  =========  =========  =========  ======================
tt        -0.47%     -0.94%     -1.27%     3.424% to 3.389%
ss_cold   -0.22%     -0.61%     -0.93%     3.850% to 3.828%
========  =========  =========  =========  ======================

The error grows with frequency. If it goes with the square of the step, the 10 ps runs read low by a third of
these figures, some 0.3% to 0.4% at code 31. No run at 5 ps was made to confirm it. The ``startup`` bench at 20
ps lost the ring at tt with vcp at 0 V and code 31, where it runs at 3.42 GHz with a 10 ps step.

Stage loads
-----------

Stage 4 drives the input pair of ``output_buffer`` and stages 1 to 3 drive a ``buffer_load`` each. The input
capacitance is the charge that flows into an input between successive extremes of its node, over the swing,
averaged over the periods after the settle. It comes from the ``osc`` deck (code 16, Vc 0.80 V, tied) with
0 V sources in series with the inputs of ``xload2``, ``xload3`` and ``xout``, 10 ns at each corner. Rising and
falling swings agree within 0.01 fF.

With the buffer's 3 um pair the dummies, a copy of that pair without current, took 2.95 fF on each side at tt,
and the buffer 4.15 fF (inp) and 7.52 fF (inn). The inn device drives the single-ended node, whose gain
multiplies its gate-drain capacitance. Widening the dummies to match slowed the ring by 2.4% at tt, which would
put code 31 under 1.25 GHz at the slow corners, so the buffer's pair was cut to 2 um and the dummy's inn device
widened to 5.8 um.

========  ====================  ======================  ===============
Corner    buffer_load inp, inn  output_buffer inp, inn  Ring at code 16
========  ====================  ======================  ===============
tt        3.05, 5.13 fF         2.99, 5.22 fF           1.28844 GHz
ss_cold   2.98, 5.01 fF         2.91, 4.72 fF           1.00637 GHz
ff_cold   3.17, 5.30 fF         3.14, 5.74 fF           1.75919 GHz
========  ====================  ======================  ===============

Before the new sizes the ring ran at 1.29545 GHz at tt, 1.01245 GHz at ss_cold and 1.76828 GHz at ff_cold in the
same deck, so it is now 0.54%, 0.60% and 0.51% slower. ck follows the ring with a duty cycle of 0.524 at tt
(0.532 before), 0.500 at ss_cold and 0.527 at ff_cold. With the 2 um pair ck also followed the ring at ss_cold,
code 31, Vc 0.70 V (0.70 GHz) and at ff_cold, code 31, Vc 0.25 V below the supply (3.58 GHz).

Stage 2's dummy is connected the other way round (p2 on its heavier input), so that the heavier side alternates
along the ring. With every heavier input on n the ring latched in common mode at start-up at ff_hot with vcp at
0.25 V and code 31 (see "Unequal loads on the ring stages"). The figures above are from before that change.

Trim range and steps
--------------------

The ``trim`` bench at Vc 0.80 V, all 32 codes in one ngspice process. From ``signoff sim`` of ``trim`` on the
final macro, with the stage loads above, the tie and the shorter runs.

========  ==========  ==========  ==========  =======  ==============  =====  ==========
Corner    f(0)        f(16)       f(31)       Range    Largest step    Code   Error
========  ==========  ==========  ==========  =======  ==============  =====  ==========
tt        0.8669 GHz  1.2885 GHz  1.5796 GHz  1.822    3.43% (1 to 2)  15     0.86%
ss_cold   0.6422 GHz  1.0063 GHz  1.2702 GHz  1.978    3.86% (1 to 2)  30     0.47%
ss_hot    0.6715 GHz  1.0115 GHz  1.2528 GHz  1.866    3.50% (1 to 2)  31     0.23%
ff_cold   1.2034 GHz  1.7593 GHz  2.1315 GHz  1.771    3.29% (1 to 2)  1      0.63%
ff_hot    1.1567 GHz  1.6461 GHz  1.9728 GHz  1.706    3.04% (1 to 2)  3      0.79%
========  ==========  ==========  ==========  =======  ==============  =====  ==========

ss_hot reaches 1.2528 GHz at code 31, 0.22% above 1.25 GHz, against 0.9% before the stage-load change, and
ff_cold falls to 1.2034 GHz at code 0, 3.7% below it. The least step is 0.87% (ff_hot) to 1.14% (ss_cold).

From the CI check, before the stage-load change and the tie:

========  ==========  ==========  ==========  =======  ==============  =====  ==========
Corner    f(0)        f(16)       f(31)       Range    Largest step    Code   Error
========  ==========  ==========  ==========  =======  ==============  =====  ==========
tt        0.8730 GHz  1.2975 GHz  1.5905 GHz  1.822    3.42% (1 to 2)  14     0.12%
ss_cold   0.6472 GHz  1.0141 GHz  1.2801 GHz  1.978    3.86% (1 to 2)  29     0.11%
ss_hot    0.6761 GHz  1.0181 GHz  1.2608 GHz  1.865    3.49% (1 to 2)  30     0.19%
ff_cold   1.2117 GHz  1.7718 GHz  2.1465 GHz  1.771    3.30% (1 to 2)  1      0.07%
========  ==========  ==========  ==========  =======  ==============  =====  ==========

The corner span at code 0 (ff_cold over ss_cold) was 1.872, so a single corner's range of 1.77 to 1.98 covers it
only because the window is placed with care: the needed condition is that the slowest code 31 lies above
1.25 GHz and the fastest code 0 below it. The mismatch runs at ss_cold (30 samples at -40 C and 30 at 105 C)
all landed within 3% at their picked codes (29 to 31) in the CI check.

Block currents
--------------

The ``trim`` bench at tt, code 15, Vc 0.80 V, averaged over whole ring periods, from ``signoff sim`` of
``trim`` on this branch: 2.98 mA from the supply in all, 3.58 mW.

==============  ========
Block           Current
==============  ========
ring stage      0.542 to 0.543 mA each
replica cell    0.539 mA
replica_amp     0.116 mA
output_buffer   0.160 mA
buffer_load     under 0.1 uA each
pin_buffer      under 0.1 uA
trim_gates      under 0.1 uA
==============  ========

CPU time
--------

The figures are user CPU seconds of ``/usr/bin/time -v signoff sim -j 1 signoff/tauringtrim.toml BENCH
--corner tt``, which include the ngspice processes. ngspice's own count for one 10 ns run of the macro at tt
is 11.0 s of analysis, 9.9 s of it in device evaluation, over 1014 time points of 3.7 Newton iterations each,
and reading and expanding the netlist takes about 1.9 s a process. A 204 ns transient (one ``vc_range`` run,
code 31) took 285 s of analysis at tt. CPU time depends on the load on the machine. The same bench took up to
46% longer with four to six other simulations running than on a quiet machine, so each pair of runs compared
below was made side by side.

========== ========================= ============ ============ ===========
Bench      Runs at a corner          Quiet        Before cuts  After cuts
========== ========================= ============ ============ ===========
osc        1 of 10 ns                17.5 s                    16.2 s
startup    6 of 16 ns                105.0 s      135.2 s      136.1 s
trim       34 of 5 to 12 ns          319.6 s      466.0 s      396.7 s
supply     6 of 6.5 to 12 ns         106.9 s      139.2 s      96.3 s
mc         4 a sample                45 s         66 s         51 s
replica    2 dc sweeps               5.2 s
loop       4 ac sweeps               11.7 s
jitter     .noise and 1 transient    48.1 s       68.6 s       38.9 s
load_unit  1 dc sweep                1.1 s
vc_range   2 of 204 ns                                            491.5 s
========== ========================= ============ ============ ===========

The quiet column is from commit f220f01, before any change on this branch. The mc figures are per sample, from
``--samples 2`` (four samples, two at each temperature), at tt for the quiet column and at ss_cold for the
others. The ``vc_range`` figure is from the final macro.

Cuts
~~~~

A cut was kept only where every figure of the bench moved by less than a tenth of its distance to the limit,
at tt and at ss_cold. Before and after are this branch with and without the cut, run side by side.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Cut
     - CPU, tt and ss_cold
     - Figures
   * - Frequency runs end one period after the four that the measurement needs, not three (``trim``, ``mc``)
     - trim 466 to 397 s and 730 to 596 s, mc 265 to 206 s for four samples
     - Largest moves at ss_cold: error 0.480 to 0.465% (a tenth of the distance is 0.25%), f(31) 1.2704 to
       1.2701 GHz (2 MHz), largest step 3.8589 to 3.8588% (0.014%), least step 1.1423 to 1.1403%. At tt the
       largest step moved 3.4266 to 3.4272% and the power not at all. Every mc sample kept its code and pass.
   * - ``supply`` runs of 10, 7.5 and 6.5 ns at codes 0, 16 and 31 instead of 12 ns
     - 139 to 96 s and 147 to 110 s
     - Sensitivity 0.1335 to 0.1330 at tt and 0.2404 to 0.2375 at ss_cold (0.026).
   * - ``jitter`` transient of 7 ns at 5 ps instead of 10 ns at 3 ps
     - 69 to 39 s and 88 to 46 s
     - Period jitter 0.3894 to 0.3871 ps at tt and 0.5659 to 0.5660 ps at ss_cold (0.09 ps).
   * - Maximum step of 20 ps instead of 10 ps, every transient
     - about 25% less (53 s against 69 s for six codes at tt)
     - Rejected. Frequencies fall by 0.2% to 1.3% (see Frequency measurement).
   * - ``startup`` at 20 ps
     - 151 to 97 s at ss_cold
     - Rejected. At tt the ring with vcp at 0 V and code 31 stopped in the simulation.
   * - reltol 2e-3 in place of 1e-3
     - none
     - Rejected. The same 3720 Newton iterations and the same frequencies in six 10 ns runs at tt.

The settle stays at 2 ns and the measurement at four periods or more. A shorter settle adds to the -0.045%
left at ss_cold, and ss_hot reaches 1.25 GHz at code 31 with only 0.22% to spare. The mc bench keeps its 30
samples at each temperature and its four runs a sample.

Whole run
~~~~~~~~~

CPU time of one ``signoff run`` of ``signoff/tauringtrim.toml`` at the five corners, from the after-cuts
column, with ss_hot taken as ss_cold and ff_cold and ff_hot as tt where a bench was not run there. These are
figures from a loaded machine, as the CI check's eight parallel jobs are.

=========  ======================================  ====================
Bench      Corners and samples                     CPU
=========  ======================================  ====================
osc        tt                                      16 s
startup    5                                       722 s
trim       5                                       2162 s
supply     5                                       468 s
mc         ss_cold, 30 at -40 C and 30 at 105 C    3084 s
replica    5                                       26 s
loop       5                                       58 s
jitter     5                                       209 s
load_unit  5                                       6 s
vc_range   5, two 204 ns runs each                 2600 s
Total                                              9351 s (2.60 hours)
=========  ======================================  ====================

The ``vc_range`` row takes the bench's 491 s at tt and 538 s at ff_cold, and their mean at the other corners.
``replica`` and ``loop`` are quiet-machine figures. Before the cuts the same sum was about 11040 s (3.07 hours).
The CI check of commit 885a9ff measured 13409 s on four corners, more than this sum, because eight simulations
at once slow each other.

An extracted ring core will add nodes and parasitic devices to every transient. Taking, as an assumption that no
run here has tested, a factor of 2 on all benches but ``load_unit``, ``replica`` and ``loop``, one run would
cost about 18600 s (5.2 hours). Neither figure meets 2.5 CPU-hours, and the extracted run would take about 155
minutes on two cores against the 120 minutes that CI allows. Eight cores, fully used, need at least 20 minutes
for the schematic run and 39 for the extracted one, against 30. The largest shares are ``mc`` and ``vc_range``.
The first could not be cut further without changing the structure that the specification fixes, and the second
was not changed here.
