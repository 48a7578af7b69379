Trim steps uneven across the segments
=====================================

The first delay cell used one 0.3 um switch pair for the diode gate of every segment. The ``trim`` bench at tt
then found a step of 6.2% from code 7 to 8 and of 0.6% at some odd codes, against a limit of 4%.

Cause
-----

A switch of fixed size drives a diode gate that grows with the segment, so the diode gates of segments 3 and 4
lagged their drains by a large part of a stage delay while those of segments 0 and 1 did not. A lagging diode
gate changes the load's dynamic conductance, so the large segments weighed more than their unit count. A
second cut scaled the switches by 0.075 um a unit with 0.15 um at least; segment 0 then carried twice the
switch capacitance per unit of the others, and the step from code 1 to 2 came to 4.1% at tt and 4.7% at
ss_cold, with every step that adds segment 0 small.

Fix
---

Every segment's switches are 0.15 um a unit (one 0.15 um finger a unit), so each unit loads its node and
lags alike. The extra capacitance cost some range, which was won back by a narrower pair (13 um) and a base
count of 21 units.

The 6.2% and 4.1% figures come from the ``trim`` bench on the earlier cells; the 4.7% from the same bench at
ss_cold.
