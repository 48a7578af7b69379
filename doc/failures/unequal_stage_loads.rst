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

With all three dummies heavier on n, like the buffer, the ``startup`` bench failed at ff_hot with vcp held at
0.25 V and code 31. Stage 1 settled with both outputs at 1.185 V and stage 4 with both at 0.407 V, the latch
described in "Common-mode latch at start-up with vcp at 0 V". Symmetric dummies of 4.2 um latched as well. The
earlier 3 um dummies did not, nor did the new ones turned round at stage 2, at stages 1 and 3, or at all three.
Each ring output follows the opposite output of the stage before in phase, so a heavier side that alternates
along the ring turns a common-mode step into a differential kick. Stage 2's dummy is now turned round, and the
ring starts within 1.0 ns in that case. These runs are the ``startup`` deck at ff_hot with that case alone, one
variant of the macro each, and ``signoff sim`` of ``startup`` at every corner with the final macro.
