Ring late from the top of vcp
=============================

A PLL whose loop filter starts near vdd holds en high while vcp falls. The ``topstart`` bench starts from the
operating point with en high and vcp at vdd - 0.05 V, lets vcp fall at 10 mV/ns through the fixture's 2 kOhm
and 2 pF to vdd - 0.70 V, and holds it there for 10 ns. The figure is Vc at the pin when the ring's peaks reach
90% of their level at Vc 0.70 V for good, and the row asks for 0.70 V or less at code 31. In the clean-clone CI
check of commit 97b67d4 it is met at ff_hot (0.672 V) and missed at the other four corners.

Cause
-----

The symmetric load's diode keeps the replica's low level under vdd - |Vtp|, so for vcp above about 0.8 V (tt)
the replica loop cannot reach vcp and the amplifier holds vbn on its lowest level, near 0.18 V. The loop comes out of that state only at Vc near 0.4 V and then had to raise vbn by about 0.26 V in 25 ns,
twice what the amplifier and the 10 pF or so on vbn allow. The ring started near Vc 0.35 V and died again as
the loads grew stronger than the starved tails: at tt every stage output sat near 1.18 V from 55 ns on. A
ceiling comparator that held the reference at half of vdd kept the loop in regulation at the top and met tt,
and what was left at the slow corners was lag. The sleep switch between the vcp pin and vcp_int conducts poorly at mid-rail at ss_cold (both its devices are
near threshold), so vcp_int trails the pin by about 90 mV at 10 mV/ns, and the replica loop adds its own lag,
so the swing at Vc 0.70 V is short of 90% of its settled level.

Attempts
--------

Each attempt was run with the ``topstart`` deck in ngspice on the extracted core, one corner at a time.

========================================================  ==================================================
Change                                                    Result
========================================================  ==================================================
None (circuit of commit d45f37f)                          ff_hot 0.662 V; tt and ss_cold latched near vdd
                                                          before Vc reached 0.70 V
Amplifier currents 2.5 times (100 uA tail, 75 uA sinks)   tt still latched at 55 ns; dropped for the loop's
                                                          phase margin and the power
ref = min(vcp, vdd/2) by an ideal source                  tt 0.677 V, ff_cold 0.467 V; ss_cold did not
                                                          converge with the ideal source
The same with the 2.5 times amplifier                     tt 0.673 V
Ceiling comparator in vcp_floor (commit d232e2d)          tt 0.685 V, ff_hot 0.418 V, ss_hot 0.685 V at code 0;
                                                          ss_cold and ss_hot code 31 not at full swing
Sleep switch four times wider                             slow corners still missed, and 78 uA asleep at
                                                          ff_hot against 30 uA; dropped
Ceiling comparator removed (commit 97b67d4)               the replica, trim, supply, model and mismatch
                                                          benches had lost their operating points with it;
                                                          ff_hot 0.672 V, the others missed
========================================================  ==================================================

The row stays pending with ff_hot met. What would close it is a sleep switch that conducts at mid-rail at ss_cold without its
leakage reaching the pin in sleep, for example parking lines that follow vcp in sleep so that the switch can go,
together with a faster replica loop at the slow corners.
