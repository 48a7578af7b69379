vbn droop at enable at the top of the Vc range
==============================================

The design budget allows a fall of vbn of at most 5% when en rises. The ``standby`` bench, which holds en low from a
settled state and raises it at 2 ns, gives at most 1.51% at code 16 and Vc 0.80 V and at most 0.88% at code 0 and
Vc 0.70 V over the five corners, but 8.99% at ff_cold and 12.68% at ff_hot at code 31 with Vc 0.25 V below the
supply (``signoff sim`` of commit 11ae853 at every corner; 4.41% at tt, 2.66% at ss_cold and 1.65% at ss_hot).

Cause
-----

Not analysed beyond these runs. At the fast corners the replica loop is slowest at code 31 and the top of the
Vc range (the loop bench gives its unity gain near 1 MHz at ff_hot there), and vbn at ff_hot was still 11% under
its level before enable 8 ns after en rose. The charge-balance capacitors from each ring enable line to vbn were
sized at one operating point and do not follow the tails' gate charge, which grows with vbn.

Fix
---

None yet. Start-up is not held up by it: the startup bench with vcp at 0.25 V, the same top of the range, reaches
full swing within 6.05 ns at every corner (full run of commit c58ba77). The case stands in the pending list.

With 24 base units
------------------

The balance capacitor of the base tails now follows the base count (xschem/units.py). ``make standby`` on
commit 4718c8b gives a fall of vbn of at most 1.04% at code 16 and Vc 0.80 V, and at code 31 with Vc 0.25 V
below the supply 2.89% at tt, 2.49% at ss_cold, 0.50% at ss_hot, 6.67% at ff_cold and 6.55% at ff_hot, against
the 5% budget. Standby current at code 16 and Vc 0.80 V is 0.66 to 1.20 mA. The run took 176 s of CPU.
