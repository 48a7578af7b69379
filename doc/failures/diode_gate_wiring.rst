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

Each segment is now drawn as its own group in a segment row: the p switch and parking device, both sides'
diodes, the n parking device and switch, side by side (document Layout of the ring core, section Segment
rows, commit 4f44f28). The diode gates of a segment and the strips of its own switch and parking device meet
on one Metal1 bar just below the diodes, which only poly crosses, so the net has no Metal2 or Metal3 and no
neighbouring diode-gate net runs beside it. Summed from Magic's netlist of ring_core (``make extract``), stage
1's nets changed as below; the cell outputs stayed in their earlier range (31.4 and 28.1 fF against 27.7 and
31.6 fF).

==========  ===========================  ===========================
Segment     gp, commit 97349e0           gp, commit 4f44f28
==========  ===========================  ===========================
0           10.9 fF                      0.7 fF
1           11.3 fF                      0.9 fF
2           15.6 fF                      2.2 fF
3           20.4 fF                      2.6 fF
4           16.9 fF                      3.2 fF
==========  ===========================  ===========================

The gn nets moved alike, from 11.4 to 21.0 fF to 0.8 to 3.5 fF. The trim and osc runs below are ``signoff sim
signoff/tauringtrim.toml trim --corner C -j 1`` and ``signoff sim signoff/tauringtrim.toml osc --corner C --at
code=0,16,31 -j 2`` on the extracted core, on the tree of commit 97349e0 (before) and of commit 4f44f28
(after). CPU is the user time of the whole command under ``/usr/bin/time``.

=========  ======  ==========  ============  ========================  ============  =======
Corner     Tree    error_pct   code 31       largest step              least step    CPU
=========  ======  ==========  ============  ========================  ============  =======
ss_cold    before  11.46%      1.1067 GHz    4.80% (code 3 to 4)       0.72%         445 s
ss_cold    after   10.76%      1.1156 GHz    4.27% (code 1 to 2)       0.97%         433 s
ff_hot     before  1.05%       2.2763 GHz    5.56% (code 3 to 4)       0.61%         307 s
ff_hot     after   0.15%       2.3512 GHz    5.02% (code 1 to 2)       0.88%         278 s
=========  ======  ==========  ============  ========================  ============  =======

=========  ======  ================  ================  ================  =======
Corner     Tree    osc code 0        osc code 16       osc code 31       CPU
=========  ======  ================  ================  ================  =======
ss_cold    before  no value          no value          1.1069 GHz        43 s
ss_cold    after   no value          0.8926 GHz        1.1154 GHz        47 s
ff_hot     before  1.1173 GHz        1.7991 GHz        2.2787 GHz        42 s
ff_hot     after   1.1003 GHz        1.8578 GHz        2.3528 GHz        49 s
=========  ======  ================  ================  ================  =======

The osc bench gave no value where its run held fewer than the 8 whole periods that it needs after settling
(5 at code 0 and 7 at code 16 at ss_cold).

The steps are now regular. Before, they jumped between 0.6% and 5.6% with no order (ff_hot: 1.88% at code 2
to 3, then 5.56%), and after they fall smoothly with the code, those that turn segment 0 on from 4.23% to
0.88% at ff_hot. The trim stays monotonic at both corners.

Still open
----------

The trim rows still miss. Segment 0 is weaker than its share: the steps in which a higher segment replaces
the lower ones are larger than those that add segment 0 (ff_hot: 5.02% at code 1 to 2 against 4.23% and
3.64% either side, 4.62% at 7 to 8, 4.72% at 15 to 16). For its one unit, segment 0 carries a switch of the
0.3 um least width, which is twice the share of the other segments, the same 0.15 um parking device as
every segment, and the longest bar for its weight. A single unit step is also close to the limit by itself
at the bottom of the range, since code 0 to 31 spans 1.100 to 2.351 GHz at ff_hot, 3.7% of code 0's
frequency for each code. Code 31 at ss_cold rose by less than 1%, so reach_slow and the trimmed error there
need a change of sizes, which the drawing cannot make.

A copy of commit b48ccf6's tree with the switches of segment 0 at 0.15 um (``python3 xschem/delay_cell.py
wsmin=0.15``, then ``make``), not in the project's history, gave a largest step of 4.83% at ff_hot and 4.22%
at ss_cold (code 1 to 2 at both), a least step of 1.03% and code 31 at 1.1165 GHz at ss_cold (trim runs as
above, 320 s and 465 s of CPU). The least switch width is therefore part of the cause. The fixed parking
device and the compression at the bottom of the range remain as likely causes of the rest, and were not tried.

Later
-----

Segment 0's share of wire is still the part of the segment weights that differs from one segment to the next.
The larger part of the unequal weights came from the p-channel diode switches, and every unit now has an
n-channel switch and a parking device of the same width (failure note Diode switches that let go at the low
level).
