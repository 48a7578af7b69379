ck duty cycle following the ring's low level
============================================

At ss, 1.26 V, -40 C with wcs passives (crossing ss_cold_high) the duty cycle of ck was 0.552, outside the 0.45
to 0.55 that the project row holds at tt. At ss, 1.14 V, -40 C it was 0.506, and over the five corners and four
crossings it rose with the supply, from 0.506 at 1.14 V to between 0.540 and 0.552 at 1.26 V.

Cause
-----

The slow edge is the fall of ck, and at the top of the supply the rise also came early. The buffer's pair
drove a mirror load whose diode sat on the p side only. While single was low, pair_n had no current to carry,
because its only source was the mirror, which was off, so the tail node fell to about 15 mV. The next rise of
single then began as soon as inp passed the threshold of pair_p above ground, not at the crossing of the
inputs. The ring's low level is vdd - Vc, so it rises with the supply (0.48 V at ss_cold_high against 0.36 V
at ss_cold), and at 1.26 V pair_p was nearly on before the crossing. The fall of single, in turn, waits for the
diode to turn the mirror off by charging its own gate. The NAND and the driver, whose NMOS had half the width
of its PMOS, delayed the falling edge of ck further.

==============================  ============  ==========
Delay after the input crossing  ss_cold_high  ss_cold
==============================  ============  ==========
single rises to vdd/2           75 ps         100 ps
single falls to vdd/2           104 ps        96 ps
ck rises to vdd/2               192 ps        243 ps
ck falls to vdd/2               246 ps        251 ps
==============================  ============  ==========

Fix
---

Both drains of the pair now sit on 1 um diode PMOS. The p side is mirrored onto single three times over, and
the n side through a second PMOS and an NMOS mirror, also three times over, so that single carries the
difference of the two currents and the tail conducts in both states. The output branch carries current only
while single moves. The tail was cut from 16 um to 6 um to hold the power, the pair widened from 2 um to
2.8 um so that the ring's stage loads stay as they were on average, and the driver's NMOS widened to 3 um.
Both inputs now see a diode, so they take nearly the same charge, and buffer_load copies them with two 4.1 um
devices in place of 3 um and 5.8 um. The duty cycle now lies between 0.488 and 0.506 at every corner and
crossing, and the macro draws about 0.02 mW more at tt. The figures and runs are in the characterisation record,
section Crossings.
