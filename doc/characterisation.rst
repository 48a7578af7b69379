Characterisation record
=======================

The figures below come from the schematic, with the kit's junction areas and estimated wire loads. Unless a
row says otherwise they are from the CI check of commit 885a9ff on a clean clone (``bash .ci/run``, which runs
``signoff run signoff/tauringtrim.toml``), read from the benches' logs in ``build/signoff/tauringtrim/spec``.

Load unit
---------

One diode and one bias PMOS of the delay cell (0.26 um by 0.25 um each) at Vsg = Vsd = 0.80 V, from
``signoff sim signoff/tauringtrim.toml load_unit --corner tt,ss_cold,ss_hot,ff_cold``.

========  ==========
Corner    Current
========  ==========
tt        15.59 uA
ss_cold   11.53 uA
ss_hot    12.06 uA
ff_cold   22.14 uA
========  ==========

The span of the unit is 1.92 between ss_cold and ff_cold. The narrow, short unit spreads more than a wide one
(about 1.6 at 1 um fingers), and it was kept for its lower self-loading.

Trim range and steps
--------------------

The ``trim`` bench at Vc 0.80 V, all 32 codes in one ngspice process.

========  ==========  ==========  ==========  =======  ==============  =====  ==========
Corner    f(0)        f(16)       f(31)       Range    Largest step    Code   Error
========  ==========  ==========  ==========  =======  ==============  =====  ==========
tt        0.8730 GHz  1.2975 GHz  1.5905 GHz  1.822    3.42% (1 to 2)  14     0.12%
ss_cold   0.6472 GHz  1.0141 GHz  1.2801 GHz  1.978    3.86% (1 to 2)  29     0.11%
ss_hot    0.6761 GHz  1.0181 GHz  1.2608 GHz  1.865    3.49% (1 to 2)  30     0.19%
ff_cold   1.2117 GHz  1.7718 GHz  2.1465 GHz  1.771    3.30% (1 to 2)  1      0.07%
========  ==========  ==========  ==========  =======  ==============  =====  ==========

The first step is 3.23% to 3.82%, and the least step is 0.90% to 1.14%, at 30 to 31. The corner span at code 0
(ff_cold over ss_cold) is 1.872, so a single corner's range of 1.77 to 1.98 covers it only because the window
is placed with care: the needed condition is that the slowest code 31 lies above 1.25 GHz and the fastest code
0 below it. ss_hot reaches 1.2608 GHz at code 31 and ff_cold falls to 1.2117 GHz at code 0, which leaves 0.9%
and 3.1% at the two ends. The mismatch runs at ss_cold (30 samples at -40 C and 30 at 105 C) all landed within 3%
at their picked codes (29 to 31).

Block currents
--------------

The ``trim`` bench at tt, code 14, Vc 0.80 V, averaged over whole ring periods: 2.92 mA from the supply in
all, 3.51 mW.

==============  ========
Block           Current
==============  ========
ring stage      0.527 to 0.530 mA each
replica cell    0.524 mA
replica_amp     0.117 mA
output_buffer   0.168 mA
buffer_load     under 0.1 uA each
pin_buffer      under 0.1 uA
trim_gates      under 0.1 uA
==============  ========

CPU time
--------

One ``osc`` run (10 ns of the whole macro) took about 28 s of CPU on this machine, measured on an earlier cut of
the cell with the same bench settings. The whole CI check of commit 885a9ff took
2140 s of wall time and 13409 s of CPU on 8 cores; the mismatch bench is the largest share, at 60 samples of
four runs each.
