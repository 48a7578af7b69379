Unequal loads on the ring stages
================================

Stage 4 drives the input pair of ``output_buffer``, stages 1 to 3 drive ``buffer_load``, which had the same
pair without current. Measured as the charge over a swing in the running ring (tt, code 16, Vc 0.80 V), the
buffer's inputs took 4.15 fF (inp) and 7.52 fF (inn) and the dummies 2.95 fF on each side.

Cause
-----

The buffer's pair is in strong inversion, and its inn device drives the high-gain single-ended node, so
its gate-drain capacitance is multiplied. The dummy pair carries no current and its tail node floats, so its
gates see little more than overlap and fringe capacitance.

Fix
---

Matching the dummies to a 3 um pair (4.2 um and 8.8 um dummy devices) slowed the ring by 2.4% at tt, which
would have put code 31 below 1.25 GHz at the slow corners. The buffer's pair was cut to 2 um instead, which
brings its inputs to 2.99 fF and 5.22 fF, and the dummy's inn device was widened to 5.8 um. The dummies now
match within 0.1 fF at tt and within 0.45 fF at ss_cold and ff_cold, and the ring is 0.54% slower at tt than
before.
