Characterisation record
=======================

The first sections give the figures of the drawn core, from the clean-clone CI check of commit 68d7fec (``bash
.ci/run``, the full run of the extracted core, with Vc referred to the macro's vdd pin), read from its report and
logs. Every bench but ``mc`` ran
the core through the project's own extraction of its layout, as the document Layout of the ring core describes.

The later sections come from the schematic of the core before it was redrawn (pair 16 um by 0.25 um, load unit
0.25 um, n-channel and p-channel diode switches), with the kit's junction areas and the estimated wire loads of
that time. Each names the runs that made its figures. The run named full run there is ``signoff run
signoff/tauringtrim.toml`` of commit d95a94a on this machine (eight cores), read from its logs. Runs named
``signoff sim`` were made with ``signoff sim -j 1 signoff/tauringtrim.toml BENCH --corner CORNER``. The
sections on the frequency measurement, the stage loads and the cuts were measured on the cell before the
stronger stack (pair 13.5 um by 0.3 um, tail unit 1.5 um, load unit 0.26 um), as the note on the replica loop
at fast and hot describes.

Power-up, sleep and wake
------------------------

From the full run of commit 68d7fec, code 31, times in ns. Power-up counts from en, or from the
supply reaching 1.14 V where en is tied; wake counts the bias from pwr_on's rise, en low from en 1 us later and
en high from pwr_on's rise. The droop is vbn's largest fall after en in the en-low wake, in percent.

========  ======  ======  ======  ======  =====  =====  =====  =====  =====  =====  =====  ======
Corner    Power-up                        Wake, vcp 0 V        Wake, 0.25 V  Wake, vdd - 0.70 V
--------  ------------------------------  -------------------  ------------  --------------------
\         vcp 0   top     asleep  tied    bias   en     droop  bias   en     bias   en     en high
========  ======  ======  ======  ======  =====  =====  =====  =====  =====  =====  =====  ======
tt        1.41    1.02    1.42    147     144    1.42   3.28   137    1.11   121    1.03   277
ss_cold   6.71    1.23    7.17    179     174    8.19   4.03   165    1.55   153    1.33   318
ss_hot    1.77    1.34    1.78    171     153    1.79   2.50   142    1.40   130    1.33   309
ff_cold   1.19    0.82    1.20    119     146    1.21   4.94   141    0.90   115    0.82   240
ff_hot    1.06    0.89    1.06    122     160    1.06   3.37   148    0.90   101    0.89   246
========  ======  ======  ======  ======  =====  =====  =====  =====  =====  =====  =====  ======

On the circuit of commit 97b67d4, with the balance capacitors on vbn, power-up took 2.38, 2.01, 2.38 and 148
ns at tt and 5.12 ns from en at ss_cold, and the droop in the en-low wake was at most 3.73% (ff_cold); the
capacitors on the tail nets raise it to 4.94% there, against the 5% budget. ``make powerup-fine`` runs the same
power-up cases at tt with a 10 ps step throughout, on the circuit of commit 97b67d4: 2.377, 2.013, 2.379 and 148.11 ns against 2.376, 2.014, 2.377 and 148.05 ns above, so the pacing
source's fine window changes no figure by more than 0.06 ns. ``make powerup-slow`` runs them on a 10 us ramp
at tt: 2.38, 2.01 and 2.38 ns from en, but with en tied the bias-ready timer fired at 4.18 us with the supply
near 0.50 V and the run ended 10 ns later, so that case was not shown (pending list, powerup_slow).
"top" is vcp at vdd - 0.70 V with en late. The en-high column is the worst of the three vcp levels, which
differ by less than 7 ns. The sleep figures are in the datasheet. The top start reached full swing by Vc
0.678 V at ff_hot and not by Vc 0.70 V elsewhere (failure note Ring late from the top of vcp).

Extracted core
--------------

Full run of the extracted core (tail unit 4 um, load unit 0.3 um by 0.34 um, pair 12.6 um by 0.13 um, 24 base
units, n-channel diode switches, the vcp floor, balance capacitors on the switched tail nets).

========  ==========  ==========  =====  ========  ==========  ==========  ======  ======  ==========
Corner    f(0)        f(31)       Code   Error     Least step  Most step   Supply  Track   vc_range
========  ==========  ==========  =====  ========  ==========  ==========  ======  ======  ==========
tt        0.8301 GHz  1.6824 GHz  14     0.75%     1.43%       3.76%       0.105   2.32    met
ss_cold   0.6417 GHz  1.3469 GHz  27     0.93%     1.41%       3.92%       0.157   0.38    met
ss_hot    0.6417 GHz  1.2985 GHz  29     0.73%     1.46%       3.73%       0.158   5.44    met
ff_cold   1.1692 GHz  2.3411 GHz  2      0.37%     1.36%       3.73%       0.082   1.55    met
ff_hot    1.1256 GHz  2.1784 GHz  3      0.85%     1.28%       3.53%       0.065   10.67   met
========  ==========  ==========  =====  ========  ==========  ==========  ======  ======  ==========

Track is the worst replica tracking error in mV over codes 0 and 31 and the Vc range. At tt code 16 runs at
1.2940 GHz with trapezoidal integration at 5 ps and 1.2905 GHz with gear at 10 ps, as the other benches run,
with ck's duty cycle 0.503, and the power at the trimmed code is 3.583 mW. The replica loop's least phase margin
is 77.7 degrees (ff_cold). Start-up takes 1.06 to 5.77 ns at Vc 0.70 V, 1.09 to 6.34 ns with vcp held at 0 V and
0.91 to 1.58 ns with vcp at 0.25 V, and a re-enable after en has been low for 2 ns or 10 ns 0.83 to 5.32 ns
(ss_cold the slowest each time). The jitter estimate is 0.218 to 0.463 ps. The mismatch bench, on the schematic
core with the extracted wire loads, found 60 of 60 samples oscillating and 30 of 30 within 3% at both -40 C and
105 C. The fitted segment weights depart from the unit counts by 6.33% at tt, 3.58% at ss_cold, 4.11% at ss_hot,
8.13% at ff_cold and 11.66% at ff_hot.

The full run of commit 6049675, with loads 0.33 um long, the balance capacitors on vbn and Vc referred to the
supply source, gave code 16 at 1.3023 GHz (gear), codes 14, 26, 28, 2 and 3, steps up to 3.92% (ss_cold) and
3.600 mW (failure note Vc referred to the supply source, not to the vdd pin).

The full run of commit c58ba77 (16 base units of 0.35 um by 0.25 um with p-channel diode switches) gave code 16
at tt at 1.4324 GHz, steps up to 5.27% (ff_cold), 3.512 mW and no start with vcp held at 0 V; the failure notes
Trim window against the corner span and Diode switches that let go at the low level keep its trim figures.

The full run of commit 901a38a, before the diode-gate nets and the output wiring were redrawn, gave code 31 at
1.107 GHz at ss_cold and an error of 11.46% there, steps up to 5.56%, 4.468 mW, and no start at any corner; the
failure notes Diode-gate wiring bends the trim and Redrawn ring does not start keep those figures.

Model
-----

On the present cell the model bench's worst error is 0.27 to 0.59% (ss_cold) in the full run. The grid below
was run on the cell with 16 base units and p-channel diode switches. The model's form and its fitted points were
chosen from a grid of 49 ring runs a corner: codes 0, 4, 8, 16, 24, 27
and 31 at Vc 0.62, 0.65, 0.70, 0.75, 0.80, 0.85 and 0.90 V, made with ``signoff sim`` of a scratch command bench
on the extracted core of commit 58236bb at every corner (the circuits of the full run of commit 11ae853). At tt,
in GHz:

=====  ======  ======  ======  ======  ======  ======  ======
Code   0.62 V  0.65 V  0.70 V  0.75 V  0.80 V  0.85 V  0.90 V
=====  ======  ======  ======  ======  ======  ======  ======
0      0.3531  0.4254  0.5581  0.7041  0.8612  1.0271  1.1988
8      0.4843  0.5825  0.7604  0.9532  1.1584  1.3723  1.5854
16     0.6125  0.7348  0.9534  1.1863  1.4314  1.6816  1.9204
24     0.7100  0.8504  1.1004  1.3674  1.6475  1.9287  2.1859
31     0.7722  0.9245  1.1973  1.4909  1.8002  2.1033  2.3777
=====  ======  ======  ======  ======  ======  ======  ======

and at ss_cold:

=====  ======  ======  ======  ======  ======  ======  ======
Code   0.62 V  0.65 V  0.70 V  0.75 V  0.80 V  0.85 V  0.90 V
=====  ======  ======  ======  ======  ======  ======  ======
0      0.1708  0.2291  0.3434  0.4771  0.6272  0.7885  0.9488
8      0.2335  0.3107  0.4616  0.6379  0.8345  1.0381  1.2309
16     0.2945  0.3893  0.5740  0.7884  1.0236  1.2566  1.4772
24     0.3407  0.4499  0.6631  0.9114  1.1787  1.4347  1.6860
31     0.3708  0.4904  0.7258  1.0002  1.2915  1.5674  1.8463
=====  ======  ======  ======  ======  ======  ======  ======

The worst error at the nine compared points, over the five corners, for some of the sets of six fitted points
tried with the final form (self-loading growing as a power of Vc):

=============  ====================  ===========
Fitted codes   Fitted Vc             Worst error
=============  ====================  ===========
4 and 27       0.65, 0.75, 0.85 V    1.90%
4 and 27       0.62, 0.70, 0.85 V    1.95%
4 and 24       0.65, 0.75, 0.85 V    2.11%
4 and 27       0.65, 0.80, 0.90 V    2.15%
8 and 27       0.62, 0.70, 0.85 V    2.21%
4 and 24       0.65, 0.75, 0.90 V    2.34%
=============  ====================  ===========

The first form, with one self-loading share at every Vc and a mobility term, gave 3.81 to 5.39% for the same
sets, worst at ss_cold in each (failure note Model with a fixed self-loading term). The model bench runs its fifteen points in one ngspice process. On the files of
commit 431f3c9 it took 124 s of CPU at tt (``signoff sim``), and 603 s for the five corners in ``python3 -m
tauringtrim.make_parameters``.

Start-up and the replica loop after the enable fix
--------------------------------------------------

From ``signoff sim signoff/tauringtrim.toml BENCH --corner C`` on the extracted core, one bench and one corner
at a time, on the intermediate circuit of commit 67639e0, with 2 um tail units (charge-balance capacitors in the trim gates, the kick released
by pin_buffer's kick line, no vbn limiter). The ``startup`` bench's post prints no figure while any of its
cases fails, so the table gives the full-swing time of every case, read from the bench's own waveform files
with the post's measurement (tauringtrim.measure.full_swing_time). A dash is a ring that latched or stopped.

========  ==========  ==========  ==========  ==========  ==========  ==========
Corner    Vc 0.70 V   Vc 0.70 V   vcp 0.25 V  vcp 0.25 V  vcp 0 V     vcp 0 V
\         code 0      code 31     code 0      code 31     code 0      code 31
========  ==========  ==========  ==========  ==========  ==========  ==========
tt        3.58 ns     2.95 ns     2.16 ns     1.68 ns     \-          \-
ss_cold   3.14 ns     4.56 ns     3.55 ns     7.28 ns     \-          \-
ss_hot    3.87 ns     3.27 ns     1.95 ns     2.46 ns     \-          \-
ff_cold   1.34 ns     2.79 ns     1.58 ns     1.01 ns     \-          \-
ff_hot    2.03 ns     2.45 ns     0.92 ns     \-          \-          \-
========  ==========  ==========  ==========  ==========  ==========  ==========

=========  ==============  ==================================  ================
Corner     Replica track   Loop: phase margin, unity gain      vc_range
=========  ==============  ==================================  ================
tt         1.06 mV         81.1 deg, 5.10 MHz                  stops, 51 ns
ss_cold    0.35 mV         79.1 deg, 19.3 MHz                  not run
ss_hot     1.69 mV         83.2 deg, 5.51 MHz                  stops, code 31
ff_cold    1.24 mV         78.9 deg, 1.93 MHz                  stalls, 58 ns
ff_hot     5.73 mV         81.3 deg, 0.223 MHz                 met
=========  ==============  ==================================  ================

The replica and loop figures are the worst over Vc and codes 0 and 31. The loop's weakest point is ff_hot,
code 31, Vc = vdd - 0.25 V, with 5.5 dB of dc loop gain. The ``vc_range`` run at ff_hot was made on the same
amplifier and trim gates before the kick line was added, which does not act while en stays high. At ss_cold
the same amplifier with an inactive slew boost stopped code 31 at vcp 0 V as well. The supply
sensitivity at tt is 0.291 (``supply``), and the power at the trimmed code (17) at tt 4.417 mW, with
0.075 mA in replica_amp (``trim``, 444 s of CPU). CPU time was 90 to 117 s for a ``startup`` corner, 6 to 9 s for
``replica``, 14 to 19 s for ``loop`` and 200 to 350 s for ``vc_range``.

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

The ``trim`` bench at Vc 0.80 V, all 32 codes in one ngspice process, from the full run.

========  ==========  ==========  ==========  =======  ==============  =====  ==========
Corner    f(0)        f(16)       f(31)       Range    Largest step    Code   Error
========  ==========  ==========  ==========  =======  ==============  =====  ==========
tt        0.8672 GHz  1.3009 GHz  1.6035 GHz  1.849    3.51% (1 to 2)  14     0.04%
ss_cold   0.6308 GHz              1.2606 GHz  1.998    3.91% (1 to 2)  30     0.32%
ss_hot    0.6749 GHz              1.2796 GHz  1.896    3.58% (1 to 2)  29     0.03%
ff_cold   1.2040 GHz              2.1640 GHz  1.797    3.37% (1 to 2)  1      0.51%
ff_hot    1.1939 GHz              2.0597 GHz  1.725    3.12% (1 to 2)  2      1.50%
========  ==========  ==========  ==========  =======  ==============  =====  ==========

f(16) at tt is from the ``osc`` bench of the same run. The window that holds 1.25 GHz at every corner is set by
its two ends: code 31 at ss_cold lies 0.85% above 1.25 GHz and code 0 at ff_cold 3.7% below it. Code 16 at tt then
lies 0.9% under the top of the centred row. The centred row's window is 5% wide in ratio, and the slowest code 31
sits 3.2% under code 16 at tt, so code 16 cannot be brought to the middle of the window (1.25 GHz) while code 31
still reaches 1.25 GHz at ss_cold. The least step is 0.88% (ff_hot) to 1.17% (ss_cold), at 30 to 31.

At Vc 0.70 V the trimmed code runs at 0.68 to 0.96 GHz, and at Vc = vdd - 0.25 V at 1.64 to 2.15 GHz. Power at
the trimmed code at tt is 3.36 mW.

Block currents
--------------

The ``trim`` bench at tt, code 14, Vc 0.80 V, averaged over whole ring periods, from the full run: 2.80 mA from
the supply in all, 3.36 mW.

==============  ========
Block           Current
==============  ========
ring stage      0.508 to 0.509 mA each
replica cell    0.504 mA
replica_amp     0.116 mA
output_buffer   0.143 mA
buffer_load     under 0.1 uA each
pin_buffer      under 0.1 uA
trim_gates      under 0.1 uA
==============  ========

Other rows at each corner
-------------------------

From the full run. The replica and loop figures are the worst over Vc from 0.70 V to vdd - 0.25 V and codes 0 and
31; the loop gives the least phase margin and the lowest unity-gain frequency, which is at ff_hot, code 31,
Vc = vdd - 0.25 V, with 9.4 dB of dc loop gain.

========  ========  ========  ===============  ==============  ===========  ==========  ==========
Corner    Start-up  Supply    Replica          Loop            Jitter       vcp 0 V     vcp 0.25 V
========  ========  ========  ===============  ==============  ===========  ==========  ==========
tt        9.1 ns    0.133     1.2 mV           80.2 deg, 9.5   0.38 ps      0.90 ns     8.1 ns
ss_cold   12.7 ns   0.245     1.9 mV           81.5 deg, 18    0.54 ps      1.81 ns     11.4 ns
ss_hot    8.5 ns    0.182     2.4 mV           82.5 deg, 7.7   0.53 ps      1.26 ns     7.4 ns
ff_cold   10.0 ns   0.076     1.3 mV           77.7 deg, 8.0   0.23 ps      0.73 ns     7.4 ns
ff_hot    7.2 ns    0.069     6.1 mV           80.2 deg, 0.94  0.24 ps      1.10 ns     1.1 ns
========  ========  ========  ===============  ==============  ===========  ==========  ==========

Start-up is the worst of codes 0 and 31 at Vc 0.70 V; the last two columns are the start-up with vcp held at
0 V and 0.25 V. The loop column gives the phase margin and the unity-gain frequency in MHz. Jitter is the period
jitter estimated from .noise of one loaded cell held at its crossing. The ``vc_range`` bench kept the ring
running and the frequency rising with Vc at every corner (least step between levels 12.8%, ff_hot). The
``mc`` bench gave 60 of 60 samples oscillating and within 3% of 1.25 GHz at their picked codes (28 to 31), the
worst at 0.68%.

vcp held at 0 V
---------------

The ``vc_hold`` bench runs the ring at code 16 and Vc 0.80 V, free-running with vcp tied until 1.5 ns, and reads
its frequency from 2 ns to 12 ns. The loop filter's source then falls to 0 V in 1 ns, so that vcp follows through
the fixture's 2 kOhm, stays there for 1 us and returns in 1 ns. The post reads the frequency of every whole
period after the release and gives the time from the release after which every period lies within 1% of the
frequency before the hold. That frequency is the reference, rather than the one at the end of the run, because
it is the one the loop was locked to, and the run ends 287 ns after the release, too soon to call its last
periods settled. The post fails if the last period is still outside the band, or if the ring has been inside it
for less than 50 ns when the run ends.

One run at tt took 1898 s of CPU, far more than a bench of the CI check can cost a corner, so the bench runs
outside CI. ``make vc-hold`` writes a configuration under ``build/`` that includes the project's and adds the
bench, runs ``signoff sim`` of it at tt, ss_cold and ff_cold, and fails unless every corner is back within 1%
in 200 ns. The figures below are from ``signoff sim -j 1 build/vc_hold/tauringtrim.toml vc_hold --corner
CORNER`` with that configuration, on the files of commit eb654ff.

========  ==========  ===========  ==============  ===============  ==========
Corner    Before      During hold  vbn at release  Back within 1%   End of run
========  ==========  ===========  ==============  ===============  ==========
tt        1.3012 GHz  3.0875 GHz   0.900 V         120.2 ns         +0.048%
ss_cold   0.9943 GHz  2.6095 GHz   0.777 V         74.8 ns          +0.083%
========  ==========  ===========  ==============  ===============  ==========

ss_cold took 2013 s of CPU. The run at ff_cold was stopped unfinished to free its core for ss_cold, so ff_cold,
which ``make vc-hold`` also runs, has no figure in this record.

On commit 6049675, with the vcp floor, the same bench was run at all three corners (``signoff sim -j 3
build/vc_hold/tauringtrim.toml vc_hold --corner tt,ss_cold,ff_cold`` with the configuration that ``make vc-hold``
writes, 3054 s of CPU for the three).

========  ==========  ===========  ===============  ==========
Corner    Before      During hold  Back within 1%   End of run
========  ==========  ===========  ===============  ==========
tt        1.3023 GHz  2.8588 GHz   37.9 ns          +0.064%
ss_cold   1.0217 GHz  2.4836 GHz   34.2 ns          +0.059%
ff_cold   1.8162 GHz  3.9803 GHz   42.8 ns          +0.054%
========  ==========  ===========  ===============  ==========

Every corner is back within 1% in under 43 ns, against 120.2 ns at tt before. While vcp is below vdd/8 the floor
keeps the replica's reference at a quarter of vdd, so vbn no longer runs to the amplifier's ceiling through the
hold. The paragraph below describes the run of commit eb654ff.

The recovery is set by vbn, which stands near 0.90 V through the hold at tt (0.45 V before it) and which the replica
loop brings back at about 4 mV/ns, while vcp is back within about 10 ns. Until vbn has returned, the ring runs
fast (5.3% at 113 ns after the release at tt). The last column is the frequency over the last 20 ns against
the one before the hold.

Crossings
---------

The shortest bench of each block was run once outside CI at the crossings of the specification's ranges
(``make crossings``, which runs ``signoff sim signoff/crossings/tauringtrim.toml`` with the osc, replica, loop and
startup benches), on the circuits and benches of commit d95a94a. The target ends in an error while a row is missed at a crossing; it also prints the
centred row there, which holds at tt only. The crossings are fast and hot at the bottom of the supply
(ff_hot_low: ff, 1.14 V, 105 C, bcs passives), slow and cold at the top of the supply (ss_cold_high: ss, 1.26 V,
-40 C, wcs passives), and passives against transistors (ss_bcs: ss, 1.14 V, -40 C, bcs passives; ff_wcs: ff,
1.26 V, -40 C, wcs passives).

============  ==========  ========  ========  ==================  ==========  ==============
Crossing      osc f(16)   ck duty   Replica   Loop                Start-up    vcp 0 / 0.25 V
============  ==========  ========  ========  ==================  ==========  ==============
ff_hot_low    1.720 GHz   0.518     5.1 mV    80.8 deg, 3.1 MHz   7.4 ns      1.1 / 3.0 ns
ss_cold_high  0.984 GHz   0.552     0.7 mV    80.7 deg, 14 MHz    12.3 ns     1.2 / 9.6 ns
ss_bcs        1.016 GHz   0.506     1.9 mV    80.7 deg, 20 MHz    13.0 ns     2.0 / 12.3 ns
ff_wcs        1.744 GHz   0.541     1.3 mV    78.9 deg, 7.0 MHz   9.7 ns      0.7 / 6.1 ns
============  ==========  ========  ========  ==================  ==========  ==============

Every binding row that these benches carry holds at every crossing. The duty cycle of ck at ss_cold_high lay
outside the 0.45 to 0.55 that the project row ck_duty holds at tt, which the output buffer below mends. The
``vc_range`` bench was also run at ff_wcs, where the cell before the stronger stack stalled, and passed (ramps of
10 mV/ns, ``signoff sim signoff/crossings/tauringtrim.toml vc_range --corner ff_wcs``).

On the extracted core
~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on commit 6049675 (24 base units, n-channel diode switches, the vcp floor) took 482 s of CPU.
Every row that these benches carry holds at every crossing, start-up with vcp at 0 V included.

============  ==========  ========  ========  ==================  ==========  ==============
Crossing      osc f(16)   ck duty   Replica   Loop, worst         Start-up    vcp 0 / 0.25 V
============  ==========  ========  ========  ==================  ==========  ==============
ff_hot_low    1.716 GHz   0.495     9.8 mV    81.1 deg            1.8 ns      2.7 / 1.6 ns
ss_cold_high  1.037 GHz   0.503     0.9 mV    82.1 deg            3.8 ns      6.8 / 2.9 ns
ss_bcs        1.022 GHz   0.510     0.4 mV    82.8 deg            4.4 ns      12.1 / 7.7 ns
ff_wcs        1.816 GHz   0.504     1.5 mV    80.3 deg            2.2 ns      1.9 / 1.6 ns
============  ==========  ========  ========  ==================  ==========  ==============

``make crossings`` was run before on commit c58ba77, with every bench on the extracted core (tail unit 4 um, load
unit 0.35 um, charge-balance capacitors on vbn, no vbn limiter, output buffer tail of three tail units).

============  ==========  ========  ========  ==================  ==========  ==============
Crossing      osc f(16)   ck duty   Replica   Loop, worst         Start-up    vcp 0 / 0.25 V
============  ==========  ========  ========  ==================  ==========  ==============
ff_hot_low    2.047 GHz   0.495     8.0 mV    81.7 deg            2.8 ns      latch / 1.5 ns
ss_cold_high  1.043 GHz   0.506     0.9 mV    82.0 deg            3.6 ns      latch / 3.3 ns
ss_bcs        1.024 GHz   0.509     0.3 mV    80.4 deg            4.8 ns      latch / 8.9 ns
ff_wcs        1.954 GHz   0.504     1.5 mV    80.4 deg            2.2 ns      latch / 1.5 ns
============  ==========  ========  ========  ==================  ==========  ==============

The start-up figures are the worst of codes 0 and 31, read from each run's post log. With vcp held at 0 V the ring
latches in common mode at every crossing, as at the five corners, and the startup rows therefore print no figure
there. Every other row that these benches carry holds. The centred row holds at tt only and is printed for
reference. A run of commit 85a2744, whose output buffer still had a tail of three 2 um units on the lower vbn of
the 4 um ring tails, gave a ck duty cycle of 0.432 at ss_cold_high.

Duty cycle of ck
~~~~~~~~~~~~~~~~

The buffer with a mirror load on one side of its pair gave a duty cycle that rose with the supply, because its
tail starved while single was low and the next rise of single then followed the ring's low level, vdd - Vc
(see the note "ck duty cycle following the ring's low level"). The present buffer mirrors both sides of its pair
onto single and keeps its tail conducting. The figures are from ``signoff sim -j 2 signoff/tauringtrim.toml osc
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` and ``signoff sim -j 2 signoff/crossings/tauringtrim.toml osc
--corner ff_hot_low,ss_cold_high,ss_bcs,ff_wcs``, each with its own ``--out`` folder, on commit 6ca9f41 (before)
and commit 119b00f (after).

============  ===========  ==========  ===========  ===========
Corner        Duty before  Duty after  Ring before  Ring after
============  ===========  ==========  ===========  ===========
tt            0.538        0.500       1.3009 GHz   1.3012 GHz
ss_cold       0.506        0.506       0.9943 GHz   0.9943 GHz
ss_hot        0.525        0.496       1.0268 GHz   1.0268 GHz
ff_cold       0.540        0.501       1.7766 GHz   1.7769 GHz
ff_hot        0.541        0.488       1.7124 GHz   1.7125 GHz
ff_hot_low    0.518        0.493       1.7199 GHz   1.7195 GHz
ss_cold_high  0.552        0.500       0.9836 GHz   0.9838 GHz
ss_bcs        0.506        0.506       1.0160 GHz   1.0160 GHz
ff_wcs        0.541        0.500       1.7436 GHz   1.7439 GHz
============  ===========  ==========  ===========  ===========

Both of the new buffer's inputs see a diode, so they take nearly the same charge, and ``buffer_load`` copies
them with two 4.1 um devices. The charges were read as in the section on stage loads, from copies of the
``osc`` run decks with 0 V sources in series with the inputs of ``xout``, ``xload2`` and ``xload3``, 12 ns at
each corner on the circuits of commit 119b00f.

========  ======================  ====================
Corner    output_buffer inp, inn  buffer_load each side
========  ======================  ====================
tt        3.82, 4.07 fF           3.90 fF
ss_cold   3.62, 3.80 fF           3.80 fF
ff_cold   4.10, 4.40 fF           4.04 fF
========  ======================  ====================

With the same decks on commit 6ca9f41 the buffer took 2.84 fF (inp) and 5.27 fF (inn) at tt and the dummies
3.06 and 5.14 fF, so the mean load on a ring output is unchanged and the ring runs within 0.04% of its earlier
frequency. ``signoff sim -j 2 signoff/tauringtrim.toml trim --corner tt,ff_cold`` on commit 119b00f held every
row of the bench at both corners. At tt it gave 3.376 mW at the trimmed code (code 14) against 3.36 mW in the full
run, with 0.163 mA in ``output_buffer`` against 0.143 mA, and code 0 at ff_cold ran at 1.2045 GHz (1.2040 GHz). The same bench at ss_cold held every row, with code 31
at 1.2599 GHz (1.2606 GHz).
At code 31 and Vc = vdd - 0.25 V the ring runs at 3.64 GHz at ff_cold and ck follows it with a duty cycle of
0.512, from a copy of the ``osc`` run deck with the same buffer.
``signoff sim -j 1 signoff/tauringtrim.toml startup`` at every corner on commit 119b00f held the three start-up
rows (worst 12.3 ns, ss_cold), so the equal dummies did not bring back the common-mode latch of the note on
unequal stage loads (at ff_hot with vcp at 0.25 V the ring reaches full swing in 1.1 ns).

Time step
---------

The gear method shortens the period it computes by a share that grows with the square of the step. Ring runs of
the macro at tt, code 16 and Vc 0.80 V, 12 ns each with the same settle and measurement, made outside the
project's benches on the schematic of commit 6039ee1, gave these.

=======  ============  ==========  ============
Step     Frequency     Bias        CPU time
=======  ============  ==========  ============
2.5 ps   1.3143 GHz    reference   76.5 s
5 ps     1.3135 GHz    -0.06%      39.5 s
10 ps    1.3103 GHz    -0.30%      21.0 s
20 ps    1.2975 GHz    -1.28%      11.8 s
30 ps    1.2827 GHz    -2.40%      11.7 s
=======  ============  ==========  ============

Every bench that reads a frequency against a limit keeps 10 ps, whose bias is common to neighbouring codes. Code
0 of each mismatch sample runs near 0.64 GHz, where 20 ps is the same share of a period, so it takes a step in
proportion to the period of a 0.55 GHz floor (``max_step`` in ``benches/session.py``).

CPU time
--------

In the clean-clone CI check of commit 6049675 the spec check of tauringtrim took 924 s of wall time and its three
faults 392 s, on eight cores with nothing else running. The table gives the time between the first and the last
file of each run folder, summed over the bench's runs, for that check, for the check of commit 11ae853 (16 base
units with p-channel switches), for the full run of commit c58ba77, while the crossing runs of ``make
crossings`` shared the machine, and for the full run of commit 901a38a (the first drawn core). With eight
simulations at once these sums exceed the CPU time by about a fifth.

=========  ======================================  ==========  ==========  ==========  ==========
Bench      Corners and samples                     6049675     11ae853     c58ba77     901a38a
=========  ======================================  ==========  ==========  ==========  ==========
osc        tt                                      17 s        10 s        31 s        16 s
startup    5                                       611 s       321 s       908 s       640 s
trim       5                                       1549 s      1098 s      2245 s      2214 s
supply     5                                       320 s       207 s       483 s       415 s
mc         ss_cold, 30 at -40 C and 30 at 105 C    2074 s      1652 s      2870 s      2995 s
replica    5                                       27 s        21 s        37 s        38 s
loop       5                                       75 s        60 s        103 s       93 s
jitter     5                                       104 s       110 s       147 s       182 s
vc_range   5, two 112 ns runs each                 993 s       814 s       1250 s      1746 s
model      5, fifteen ring runs each               754 s       734 s
logic      one, no corner                          4 s         6 s
flow       one, no corner                          87 s        105 s
=========  ======================================  ==========  ==========  ==========  ==========

The fault that swaps two code bits reruns the model bench at every corner, and its run folder spans 295 s of wall
time with the five corners side by side. The standby bench, which no row uses, takes about 35 s of CPU a corner
(``make standby``, 176 s for five on commit 4718c8b), and ``make response`` 127 s on commit 4718c8b and 227 s
on commit c148cda, which added the loop step run.

``signoff run signoff/ring_core.toml`` (DRC, LVS, extraction, the ``core_ring`` bench at three corners and the
layout fault) takes about 2.5 minutes of CPU, and pytest and the own rule scripts under a minute. Each CI check
below is ``bash .ci/run`` on a clean clone with an empty HOME, on eight cores, both configurations.

=========  ===============================================  ==========  ============  ===========  ============
Commit     Circuit                                          Wall        User CPU      ring_core    tauringtrim
=========  ===============================================  ==========  ============  ===========  ============
11ae853    16 base units, p-channel switches                17.9 min    5726 s        PASS         OPEN
4122196                                                     16.4 min    6490 s        PASS         OPEN
ddfddcb                                                     20.4 min    7794 s        PASS         OPEN
0640f68    schematic core                                   17.2 min    6777 s
6049675    24 base units, n-channel switches, vcp floor     23.2 min    7219 s        PASS         OPEN
3be39ab    as 6049675, trim fit weights                     25.6 min    7861 s        PASS         OPEN
e85c850    sleep pin, ceiling comparator                    29.2 min    12814 s       FAIL         FAIL
97b67d4    sleep pin, three-rung floor, no ceiling          26.7 min    9155 s        PASS         OPEN
ed16f6b    as 97b67d4, shorter start-up and sleep runs      26.5 min    9038 s        PASS         OPEN
9a334c8    as 97b67d4, ready and kick held in two benches   25.9 min    8841 s        PASS         OPEN
af0ea15    as 9a334c8, run again in a later session         36.0 min    11754 s       PASS         OPEN
68d7fec    loads 0.34 um, balance capacitors on the tail    32.8 min    11311 s       PASS         OPEN
           nets, Vc at the vdd pin, restart bench
ca08f95    as 68d7fec, documents and the response bench     39.6 min    13843 s       PASS         OPEN
=========  ===============================================  ==========  ============  ===========  ============

The check of commit e85c850 failed because the ceiling comparator left the replica, trim, supply, model,
jitter and mismatch benches without an operating point at some corners and samples, the ``core_ring`` bench
still had the amplifier's old ports, and the code-bits fault no longer applied; the failure note Loop bench
without an operating point covers the first. OPEN means that every failure stood in the pending list. The checks of commits 97b67d4 and ed16f6b ran
beside ``make powerup-fine`` and ``make powerup-slow`` at the lowest priority, which lengthens their wall time
a little and leaves their user CPU alone.

Benches of the check of commit 97b67d4, as the time between the first and the last file of each run folder
summed over its runs: ``osc`` 14 s, ``startup`` 488 s, ``trim`` 1425 s, ``supply`` 281 s, ``mc`` 2063 s,
``replica`` 27 s, ``loop`` 201 s, ``jitter`` 108 s, ``vc_range`` 1113 s, ``model`` 817 s, ``logic`` 7 s,
``flow`` 95 s, ``powerup`` 448 s, ``sleep`` 121 s, ``topstart`` 250 s and ``wake`` 789 s, and the four faults
465 s of wall time. The four new benches cost 1608 s. With the circuit's added devices the older benches took
about 7% more than in the check of commit 3be39ab, and the loop bench, which now writes its decks afresh, about
125 s more. The check was 155 s over the budget of 2.5 CPU-hours, so commit ed16f6b cut the ``startup`` runs
from 16 to 12 ns (worst figure 5.520 to 5.595 ns at ss_hot and 5.307 to 5.240 ns at ss_cold with vcp at 0 V,
against a margin of 14.4 ns), the ``sleep`` transients from 20 to 10 ns and the ``topstart`` hold from 14 to
10 ns, and runs the loop bench's four cases in one ngspice where it finds their operating points. Its check was still
38 s over (``startup`` 378 s, ``loop`` 208 s, ``sleep`` 115 s, ``topstart`` 241 s), so the next commit holds
ready and kick in the loop bench's shared session and in ``vc_range``, which then find their operating points
without gmin and source stepping: the loop bench takes 72 s of CPU for five corners instead of about 200 s with
the same margins (least 77.88 degrees, ff_cold), and ``vc_range`` 208 and 194 s at tt and ss_cold instead of
217 and 215 s with the same figures (least step 21.907% at tt).

The checks of commits af0ea15 and 68d7fec ran on the same machine on the same day, af0ea15 with ``make
response``, ``make standby`` and ``make pinned-code`` beside it for part of its first quarter hour. Their bench
sums, af0ea15 first: ``osc`` 26 and 36 s (the trapezoidal run added), ``startup`` 658 and 415 s, ``trim`` 1973 and
1735 s, ``supply`` 359 and 343 s, ``mc`` 2678 and 2546 s, ``replica`` 35 and 30 s, ``loop`` 111 and 82 s,
``jitter`` 154 and 133 s, ``vc_range`` 1411 and 1290 s, ``model`` 1169 and 997 s, ``logic`` 7 and 7 s, ``flow``
121 and 102 s, ``powerup`` 605 and 739 s, ``sleep`` 170 and 161 s, ``topstart`` 367 and 273 s, ``wake`` 1152 and
1107 s, and ``restart`` 227 s in 68d7fec alone; the faults took 642 and 532 s of wall time. The same benches ran
about a third slower than in the check of commit 9a334c8, so both checks are over the budget of 2.5 CPU-hours and
30 minutes. The check of commit ca08f95, whose circuits and CI benches are those of 68d7fec and which gave the same
figures, took 39.6 minutes and 13843 s about an hour later with nothing else running. Run side by side at tt with ``signoff sim`` (four at once), af0ea15 and 68d7fec took 62.9 and 67.6 s
for ``supply``, 115.1 and 115.0 s for ``powerup`` and 243 and 248 s for ``wake``, so the circuit changes cost
at most 7% a bench.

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
   * - ``vc_range`` holds of 7 ns in place of 10 ns, runs of 97 ns (commit 68d7fec)
     - 868 s for tt, ss_cold and ff_hot
     - Rejected. At ss_cold a hold held one whole period, too few to measure, and at tt the least step moved
       from 21.28 to 18.61%, more than a tenth of its distance to the limit.
   * - reltol 2e-3 in place of 1e-3
     - none
     - Rejected. The same 3720 Newton iterations and the same frequencies in six 10 ns runs at tt.

The settle stays at 2 ns and the measurement at four periods or more. A shorter settle adds to the -0.045%
left at ss_cold, and on that cell ss_hot reached 1.25 GHz at code 31 with only 0.22% to spare. The mc bench keeps its 30
samples at each temperature and its four runs a sample.

Earlier estimate
~~~~~~~~~~~~~~~~

Before the full run, the cost of one run on the cell before the stronger stack was estimated from single
benches at 9351 s (2.60 hours), with ``vc_range`` at two 204 ns runs a corner. The full run, with ``vc_range``
cut to 112 ns and code 0 of each mismatch sample at a longer step, measured 7394 s.
