Own extraction faster than Magic's
==================================

The runs below are ``signoff sim`` of the ``osc`` bench at tt on a copy of the project's tree during the
redraw, with 20 base units of 0.3 um, outside the project's history. The first own extraction of
``ring_core`` kept the schematic's devices (ng fingers on one instance, the kit's
junction estimate) and added Magic's wiring capacitors. On the redrawn core the ``osc`` bench at tt gave
1.339 GHz at code 16 and Vc 0.80 V, against 1.215 GHz for Magic's netlist of the same layout. With every
wiring capacitor taken out of both netlists (and 900 fF between vdd and vss, so that signoff accepts them), the
schematic's devices ran at 2.865 GHz and Magic's at 2.344 GHz.

Cause
-----

The devices, not the wiring. The junction areas agree: summed over each ring net, Magic's drawn areas and the
kit's estimate differ by less than 5%. The kit's model gives an instance of ng fingers less overlap and fringe
capacitance than ng instances of one finger. In an AC run at 1 GHz of single devices in ngspice (tt), one p-channel device of 4.8 um in 16
fingers shows 2.09 fF at its drain and 8.6 fF at its gate, and 16 single fingers of 0.3 um with Magic's areas
2.56 fF and 9.5 fF. Magic extracts every drawn finger as an instance of its own.

Fix
---

``layout/extract.py`` now merges Magic's fingers that are in parallel (same model, size, gate, bulk and
diffusion nets) into one instance with m and the mean of their drawn areas, and leaves out the dummies. Each
instance then simulates as Magic's fingers do, at the schematic's device count. At tt the ``osc`` bench gave
1.2194 GHz on the merged netlist and 1.2152 GHz on Magic's in the same copy, and 1.2379 GHz on both at commit
901a38a (19.8 s and 90.2 s of CPU).
