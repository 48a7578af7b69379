Clock tree root over the fanout limit
=====================================

The first OpenROAD run of the trim logic at 200 MHz built its clock tree with a buffer every 100 um, as the
platform allows, and the root buffer then drove 16 loads against the Liberty fanout limit of 8.

Cause
-----

The logic is small (about 500 cells), so its leaf clusters of 8 sinks lie close together and few buffers were
placed between the root and the clusters at 100 um.

Fix
---

CTS_BUF_DISTANCE is 50 um, which leaves the root with 4 loads, and CTS_CLUSTER_SIZE is 8. The flow bench gives no
slew, capacitance or fanout violation at the slow and fast corners.
