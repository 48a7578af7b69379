ck duty cycle after the ring tails were widened
===============================================

With the ring's tail unit at 4 um, ``make crossings`` on commit 85a2744 gave a ck duty cycle of 0.432 at
ss_cold_high, outside 0.45 to 0.55, where the 3 um tails of commit 330f0ff had given 0.493.

Cause
-----

The output buffer's tail sits on vbn too, and was sized as three 2 um tail units. The replica sets vbn so that
the ring's tails carry the replica's current, so wider ring tails lower vbn and starve the buffer's tail, and
its output edges grow unequal.

Fix
---

The buffer's tail is 12 um, three of the present tail units (commit c58ba77). ``signoff sim`` of ``osc`` then
gave 0.506 at ss_cold_high and 0.495 at ff_hot_low, and 0.489 to 0.509 at tt, ss_cold and ff_hot, and the full
run of commit c58ba77 gives 0.504 at tt.
