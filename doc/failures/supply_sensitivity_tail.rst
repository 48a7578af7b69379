Supply sensitivity over its row at ss_hot
=========================================

With the output wiring redrawn and the load unit at 0.35 um, the full run of commit 330f0ff read a supply
sensitivity of 0.532 at ss_hot, code 31, against 0.5. It had been 0.452 on the first drawing.

Cause
-----

The sensitivity grows with the code and with the ring's speed, and it fell each time the tail unit was widened
at the same unit length, so the ring's tails leaving saturation over the cycle is the likely cause. The
``supply`` bench at ss_hot gave, at code 31 (load unit 0.36 um on the copies of commit 589fba1, 0.35 um on those of 330f0ff):

=========================================  ============
Circuit                                    Sensitivity
=========================================  ============
tail unit 2 um (copy of commit 589fba1)    0.635
tail unit 3 um (copy of commit 589fba1)    0.552
tail unit 4 um (copy of commit 330f0ff)    0.413
tail unit 4 um, 0.4 um long (same)         0.475
tail unit 3 um, 0.4 um long (same)         0.579
=========================================  ============

A longer tail, with its larger Vdsat at the same width, did worse.

Fix
---

The tail unit is 4 um by 0.3 um (commit ffaacdd). The full run of commit c58ba77 gives 0.414 at ss_hot and at
most 0.231 elsewhere.
