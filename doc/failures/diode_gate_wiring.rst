Diode-gate wiring bends the trim
================================

On the redrawn core the trim is no longer binary. The runs below are ``signoff sim`` of the ``trim`` and ``osc``
benches on copies of the project's tree with each change, the core extracted and merged as ``make extract``
does; they are not in the project's history. In the ``trim`` bench at ff_cold on the extracted core,
adding segment 0 raised the frequency by 1.7% at code 0 but by 0.7% at code 2 and lowered it at codes 18 to 19
and 26 to 27 (least step -0.07%); the steps where several segments switch off at once are the largest (4.7%
at code 3 to 4, 4.1% at 15 to 16). These runs had 20 base units of 0.3 um.
The code-31 frequency also falls short: 1.02 GHz at ss_cold against the 1.25 GHz that reach_slow needs,
with the ring near 1.25 GHz at tt, code 16. With 16 base units of 0.37 um (full run of commit 901a38a) the
least step is 0.30% and code 31 runs at 1.107 GHz at ss_cold, but the largest step is 5.56%.

Cause
-----

A switched-on segment ties its diode-gate net (gp0 to gp4, gn0 to gn4) to the output through its switch.
In the drawn cell each of these nets runs from the switch row to the diode row and the parking switches, 11 to
20 fF of wire whatever the segment's weight, while one load unit's diode gate is about 1 fF. Each segment
switched on therefore adds one unit's current per weight and a fixed share of wire capacitance to the output:
segment 0 adds about ten units' worth of capacitance for one unit of current. The nets also couple to each
other by 3 to 8 fF, so a segment's share depends on its neighbours' state. The schematic has none of this
wiring, and there the steps were even (2.9 to 3.3% over codes 0 to 4 at ff_cold).

Attempts
--------

1. The switch of segment 0 kept its w/l with 0.3 um by 0.26 um. Its gate lagged most, and on the schematic
   alone the step at code 1 to 2 was twice that at 0 to 1. All switches were then made 0.13 um long.
2. Switches of segments 0 and 1 at 0.15 um and 0.3 um (osc and trim at ff_cold, extracted): least step
   -0.02%, largest 4.55%.
3. Both at 0.3 um, so that their gates follow the output more closely: least step -0.30% (code 2 to 3).
4. The switch and parking rows moved between the two diode rows and each diode segment interleaved on its
   own: gp0 from 14 fF to 10.9 fF; least step -0.07%, largest 4.68% at ff_cold.
5. Wider spacing of every diode-gate net (1.26 um pitch): gp0 11.4 fF, cell 22 um taller; not kept.

Fix
---

Not fixed. The switch and parking devices of each diode column must sit beside it, so that a diode-gate net
is a few um of poly and Metal1 and its capacitance scales with the segment. The layout script's rows hold one
finger size each, so that needs rows of mixed devices. Until then the trim rows stand in signoff/pending with
their figures.
