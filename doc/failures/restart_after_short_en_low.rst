Ring late after a short en low
==============================

A re-enable soon after en fell reached full swing late. The ``restart`` bench (code 16, Vc 0.80 V, en high from
1 to 9 ns, low for 2 ns, high for 13 ns, low for 10 ns) gave 18.6 ns (tt), 16.9 ns (ss_hot), 22.2 ns (ff_cold)
and 15.4 ns (ff_hot) after the rise that followed the 2 ns low, and no full swing within 23 ns at ss_cold, against
20 ns (``signoff sim`` at every corner on commit 57249bd). With en low for 40 ns the ring started in 2 ns.

Cause
-----

The balance capacitors stood between vbn and the ring enable lines (each bit's ring_on and en_on for the base
tails). They returned the tail gate nets' charge to vbn when en rose, and took the same charge out of vbn when
en fell, while the tail nets' own charge went to vss through their pull-downs. vbn then stood 17.6% (ss_cold) to
63.6% (ff_hot) below its running level at a rise 2 ns after the fall, and the replica amplifier restores it over
some 25 ns. Enabled with starved tails, the ring stayed near its balance point: at ss_cold p4 - n4 swung by
less than 0.1 mV from 9 to 13 ns after the rise.

A 30 ns run of the restart deck at tt on the circuit of commit 675294e, with more nodes saved (not kept), showed
vbn falling from 0.386 to 0.216 V in the 2 ns after the fall, while en_on took 1.2 ns to fall under the base
capacitor's load. vcp_int rose by 43 mV as the ring's outputs went to vdd, which raises the amplifier's reference
and also lowers vbn. The shares of the two were not separated, but moving the capacitors alone (below) left vbn
within 5.8% of its running level at the rise at every corner.

Attempts
--------

Every attempt puts the capacitor on the switched tail net (ttail_k, tailb), driven by a bal line that rises with
the enable line and falls after the pass gates have closed, so that a fall takes no charge from vbn. Each row is
``signoff sim signoff/tauringtrim.toml standby restart`` on the extracted core; the droop is the largest fall of
vbn after en rises (standby bench, at most 5% in the design budget), at most 2.1% before.

====  ==================================================  =====================================================
Try   Circuit                                             Figure
====  ==================================================  =====================================================
1     bal two inverters after ring_on (en_on), final      restart 1.3 to 6.5 ns; droop 19.1 to 24.9%: the tails
      PMOS 2 um                                           draw from vbn before bal has risen
2     bal one inverter from ring_off (en_off), PMOS 2 um  droop 13.4 to 15.1% (tt, ss_cold, ff_hot)
3     as 2 with a PMOS of 1 um a unit                     restart 1.1 to 7.0 ns; droop 5.1 to 7.4%, at code 31
                                                          with Vc 0.25 V below the supply
3b    as 3 with pull-downs 0.5 um long                    droop 5.8 to 9.0%
3c    as 3 with squares 1.1 times the area                droop 4.0 to 5.6%
4     as 1 with PMOS 1 um a unit and a first inverter     droop 12.0 to 14.2%, and no full swing at ss_cold
      of 0.5 um a unit                                    after the 2 ns low
5     as 3 with squares 1.6 times the area                restart 0.8 to 4.3 ns; droop at most 2.9%; vbn rises
                                                          by up to 19.8% after enable (ff_hot, code 0)
6     as 3 with squares 1.4 times the area                restart 0.8 to 5.3 ns; droop at most 3.6% (ff_cold);
                                                          vbn rises by up to 15.9% (ff_hot, code 0)
====  ==================================================  =====================================================

The shortfall of try 3 is the capacitor's own top plate. On vbn it stood at vbn throughout, and a square gave
C vdd. On the tail net it starts at vss, so a square gives C (vdd - vbn). With vbn held by a source at tt (code 31,
Vc 0.25 V below the supply, the standby deck with the amplifier's output moved off vbn), the charge that the
source gave vbn in the 10 ns after en rose was -0.126 pC with the capacitors on vbn, 0.257 pC with try 3 and
-0.229 pC with try 5. The squares were then sized between tries 3 and 5, where the fall of vbn keeps a margin to
the budget at the fast corners and its rise stays near the 13% of the capacitors on vbn.

Fix
---

Try 6: each balance capacitor sits on its switched tail net, in unit squares of 1.61 times the earlier 2.3 um
square, and its bal line is an inverter from ring_off (en_off for the base tails) with a 1 um PMOS finger and a
0.15 um by 1 um NMOS finger a unit, so it rises with the enable line and falls slowly. Before, vbn rose by up to
13% after enable; the larger squares take that to 15.9% at ff_hot, where vbn is lowest against vdd.
