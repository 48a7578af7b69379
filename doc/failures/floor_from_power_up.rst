Floor tap set by leakage at power-up
====================================

The floor held the replica at a quarter of vdd while vcp was below vdd/8, from a 2 pF capacitor on a ladder of
eight PMOS diodes in weak inversion. Every start-up bench began from an operating point, which puts that
capacitor at its share of vdd. From power-up the ladder charges it with 13 pA at ss_cold, so 1 us after a 1 us
ramp the tap was 17 to 37 mV at ss_cold, tt, ss_hot and ff_cold, vbn ran to the amplifier's ceiling and the ring
latched in common mode after en with vcp at 0 V. Only ff_hot started.

Fix
---

The rungs are high-resistance poly, 100 kOhm under tap1, 100 kOhm between the taps and 600 kOhm above tap2, so
the ladder carries about 1.5 uA at every corner and sets the taps within about 0.3 us. A capacitive divider in the same ratios (six unit capacitors under tap1, six
between the taps and one above tap2) sets tap1 and tap2 at once as the ladder's top rises, at power-up and at
every wake, and the rungs then take out the error of the gates and wells on the taps. In sleep the top is held
at vss, so the ladder draws nothing and the divider starts from zero at the next wake. The ``powerup`` and
``wake`` benches run from zero state and from the long-sleep state, with vcp at 0 V among their cases.

A first version kept the PMOS rungs and relied on the divider alone. The ``wake`` bench at ss_cold then settled
vbn 3% below its operating point with vcp at 0 V, because the amplifier's input gate and the rung wells on tap2
take part of the divider's charge and the rungs could not restore it.

Eight equal rungs of 100 kOhm worked as well, and gave the ceiling comparator of the start from the top its
half-vdd tap, but the comparator cost the operating point of several benches and was removed (failure note
Ring late from the top of vcp), and three rungs put fewer resistor models in every run.
