Vc referred to the supply source, not to the vdd pin
====================================================

The centred row was met at 1.302 GHz (code 16, Vc 0.80 V, tt) while the benches set vcp to the supply source's
value minus Vc. The source feeds the vdd pin through the fixture's 1 Ohm, and with about 2.7 mA the pin sat
2.7 mV low, so the pins saw Vc 0.797 V. Every frequency that the documents gave at a stated Vc read about 1% low
for the same reason.

Cause
-----

The fixture took Vc from the ideal source instead of from the pin that the specification's Vc is defined on.
The benches also integrate with gear at a 10 ps step, which reads a free-running ring a little slow.

Runs
----

Each run is ``signoff sim signoff/tauringtrim.toml BENCH --corner C`` on the extracted core, one corner at a time.

====  ==================================================  =====================================================
Run   Circuit and bench                                   Figure
====  ==================================================  =====================================================
1     commit da0605f, osc, Vc from the source             1.3028 GHz (gear, 10 ps)
2     the same with Vc referred to the vdd pin            1.3160 GHz (gear, 10 ps), 1.3197 GHz (trapezoidal,
                                                          5 ps), so gear reads 0.28% low
3     the same, trim at tt and ss_cold                    codes 14 and 26, largest step 3.761% and 3.930%
                                                          (code 1 to 2), code 31 at ss_cold 1.3682 GHz
====  ==================================================  =====================================================

Fix
---

The control source now stands on a node that follows the vdd pin's drop below the supply source, and the osc
bench compares its gear run with a trapezoidal run at half the step (row integration, at most 0.5%). The
centred figure comes from the trapezoidal run.

The frequency at code 16 is set by the load current per unit. The trim runs of run 3 fit a self-loading of 0.0040
(tt) and 0.0032 (ss_cold) per unit against the fixed node capacitance, so at 25 units about a tenth of each
node's charge is the units' own, and it is this share that keeps a step below 4%. A longer load lowers the
current of every unit alike and leaves the share, while added fixed capacitance would lower it and raise every
step. The load length, which the delay cell's generator names as the size that centres code 16, went from 0.33
to 0.34 um for every unit (attempt 1):

====  ==================================================  =====================================================
Run   Circuit and bench                                   Figure
====  ==================================================  =====================================================
4     load 0.34 um, osc at tt                             1.2940 GHz (trapezoidal, 5 ps), -1.95% against run 2;
                                                          gear 0.27% low
5     load 0.34 um, trim at tt, ss_cold and ss_hot        largest step 3.763%, 3.924% and 3.727%; code 31 at
                                                          ss_hot 1.2985 GHz; codes 14, 27 and 29
====  ==================================================  =====================================================

The drawn core follows the schematic's length, and ``signoff run signoff/ring_core.toml`` passed DRC and LVS on
it. The wire loads of the core's nets moved by 0.05 fF.
