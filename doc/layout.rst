Layout of the ring core
=======================

The ring core is drawn by one Magic Tcl script, ``layout/ring_core.tcl``, which ``make layout`` runs in batch
with the kit's ``ihp-sg13g2.magicrc``. It draws the cell ``delay_cell`` and then ``ring_core`` from five
instances of it, and writes ``build/layout/delay_cell.gds`` and ``build/layout/ring_core.gds``. The script
reads every device's W, L and finger count from the netlisted schematic, ``build/xschem/delay_cell.spice``, so
a size changed in ``xschem/delay_cell.py`` reaches the layout through ``make`` alone. Only sg13_lv devices are
drawn, from Magic's own layers; no kit generator or router is used.

.. image:: ring_core_layout.png

The picture is made by ``make layout-png`` (``layout/plot.py``).

Delay cell
----------

The cell is 40.8 um wide and 56.55 um high. Its devices stand in rows of fingers, and the rows stand in
horizontal bands. Each band has the gate lines of its rows below them and the source and drain lines above
them, in Metal2 across the band. Columns join the lines of one net in different bands, in Metal4 for outp,
outn and vdd and in Metal3 for every other net. The tallest row of a band, if it is at least 0.9 um high,
carries the lines of its own diffusion nets over itself, spread to its edges, so that no Metal1 climbs from its
strips to a line above. The n-channel half sits between two substrate ties with vss straps. The p-channel half
is one n-well with a tie and strap of vdd at its bottom, above the load row and at its top.

Unit devices keep their size. A row whose devices all have a multiple of four (or two) fingers stands them in
columns of four (or two) islands under one gate, 0.21 um apart, so a segment of 16 units of 0.35 um by
0.25 um is four columns long and each finger is still the unit the schematic simulates.

==============  ==========================================  ====================  ============================
Band            Devices                                     Finger W/L            Arrangement
==============  ==========================================  ====================  ============================
tail            tb, t1 to t4                                4.0/0.3 um            mirrored about the middle
tail            t0                                          4.0/0.3 um            a row of its own
pair            m1, m2 (6 fingers each)                     2.1/0.13 um           A B B A ..., common centroid
pair            kp, kn                                      0.5/0.13 um           kp left of the pair, kn right
load0           lbp, lp2 to lp4 and their n twins           0.35/0.25 um          columns of 4, A A B B B B A A
upper segments  segment 4, dbp and dbn, segment 3           see below             one segment row, the base
                                                                                  diodes in columns of 4,
                                                                                  A A B B B B A A, their
                                                                                  gates contacted above
lower segments  segments 2, 1 and 0, then lp1, lp0, ln1,    see below             one segment row
                ln0
==============  ==========================================  ====================  ============================

Fingers under 0.30 um get dogbone contact pads 0.07 um clear of the gate. Each row ends in a dummy finger on
its rail. Where a row ends on a signal strip, the dummy stands on an island of its own (see the failure note
Dummy fingers carrying a net's junction area). The output lines keep 1 um from their neighbours in Metal2 and
Metal3, and the column order of the right half mirrors the left.

Segment rows
~~~~~~~~~~~~

A segment row holds whole trim groups side by side, 2.6 um apart: segments 4, the base units and segment 3 in
the upper row, segments 2, 1 and 0 and the loads lp1, lp0, ln1 and ln0 in the lower one. Every unit of the trim
is the same drawn unit, and the base units are drawn as one more group. Each group is drawn from left to right
as its p parking device (sup, 0.15 um a unit), the diodes of both sides (dp and dn, 0.3/0.3 um) and the n
parking device (sun). The diodes stand two columns at a time, A A B B B B A A, in columns of four units for
the base and segment 4, two for segment 3 and single units below. The parking devices get a dummy only at the
two ends of the whole row.

The diode gates are contacted just below the diffusion: gp on a Metal1 bar 0.40 um below the row, gn on a bar
0.86 um below it. Each bar also takes the strips of its parking device and reaches 0.45 um beyond its group,
gp to the left and gn to the right, where it meets its switch. A diode-gate net is therefore one Metal1 bar as
long as its group and one short Metal1 drop, with no Metal2 or Metal3.

The diode switches (spp and spn, 0.15 um a unit, one finger each) are n-channel devices, so they stand outside
the well. Below each segment row the well stops 0.42 um under the diffusion, and the switches hang from a line
1.2 um below the row, in the gaps between groups: the n switch of a group and the p switch of the group to its
right share a gap, each with its diode-gate strip under the end of its own bar. Their output strips drop to a
Metal2 line of outp and one of outn, 1 um apart, just above the row's gate pads, and these lines join the
output columns. Their gates (on0 to on4, and vdd for the base units) and the parking gates are contacted
below those lines, on the row's gate lines. A substrate tie with a vss strap runs under each segment row's
gate lines, and the p-channel half is three wells, each with its own vdd tie: under the load row, under the
upper segment row and under the lower one.

Output wiring
~~~~~~~~~~~~~

Each ring net's wire sets the ring's speed, so the outputs are drawn to keep it small and the two outputs
apart.

- A p-channel row carries outp over itself in Metal3 and outn in Metal2, one at each edge of the row, so the
  two lines are on different layers and at least 1 um apart. Only the outputs run over a segment row. A vdd
  line between them, as drawn before, held most of the outputs' capacitance.
- The output columns are in Metal4, which holds only them and the vdd and vss columns. vss climbs in Metal4
  because its ties under the segment rows would otherwise cross the outp lines in Metal3. A pad that only passes a via on (Metal3 of a column stack, Metal2 under a Metal3 line) is
  0.58 um long, to hold the least metal area.
- The base units stand between segments 4 and 3, over the output columns.
- A via from a Metal1 strip onto a Metal3 line keeps its pads along the line, and a gate line's via onto a
  Metal4 column keeps its Metal3 pad along the column, because pads standing out of a line or across a
  column left notches and shorts beside the next via or column.
- In the pair row the tail line runs between the two output lines, and the line of the dummy gates between
  the inp and inn lines below the pair.

The control lines (vcp, vcp0 to vcp4, on0 to on4) and the supply straps run the whole cell
width, so that abutted cells join. The tail lines (tailb, tail0 to tail4) stop 0.15 um short of each edge.

Ring core
---------

The five cells abut in one row: the replica, then stages 1 to 4. The core is 204 um by 56.55 um (11536 um2).
Between the stages, short Metal2 pieces join the tail lines. None join the replica's, whose tails are vbn and
rtail0 to rtail4. Metal5 lines join the stage outputs to the next inputs, stage 4 crossed into stage 1, and
tie the replica's inputs to vdd and vcp and the kick inputs to vss, except stage 1's kickp, which is the port
en_off. They stand in rows over the pair, where the output columns begin, so that the input columns stay
short. Links whose spans do not overlap share a row (p1 to p3 in one, n1 and n3 in another). Rows that carry
opposite phases along a whole cell stand 2 um apart or have a quiet row between them. p4 and n4 cross the core
and are the only long links. Every port of ``ring_core`` is labelled in the top cell, on Metal2 for the
control, tail and supply lines and on Metal5 for en_off, rlow, rhigh and p1 to n4.

Sign-off
--------

``signoff/ring_core.toml`` is a configuration of kind analog with both cells. Its bench ``core_ring``
(``benches/core_ring.sp``) runs the extracted core at code 16 and Vc 0.80 V, biased by the replica amplifier
from its schematic and loaded by four ``buffer_load`` cells, for 8 ns at tt, ss_cold and ff_hot. Its planted
fault, ``tests/faults/stage4_tails_open.patch``, leaves stage 4's tail lines unjoined. The figures below are
from ``signoff run signoff/ring_core.toml -j 1`` of commit ffaacdd (tail unit 4 um), which ended in SIGNOFF PASS,
and from ``make rules`` on the same layout.

================  =====================================  ===========================================
Check             Item                                   Result
================  =====================================  ===========================================
drc               kit KLayout deck, both cells           no violation
lvs               delay_cell                             54 devices and 30 ports match
lvs               ring_core                              270 devices and 41 ports match
pex               delay_cell, ring_core                  293.4 fF, 1479 fF of wiring
area              delay_cell, ring_core                  2307 um2, 11536 um2
faults            stage 4 tails open                     caught by lvs
spec              core_swing                             1.395 to 1.630 V (least at ff_hot)
spec              core_track                             1.84 to 4.69 mV (most at ff_hot)
rules             LU.b, own script                       9.65 um at most
rules             wide-metal spacing, own script         0.23 um margin (Metal2)
================  =====================================  ===========================================

The script was also run on copies of commit 1b8010a with the schematic written by ``python3
xschem/delay_cell.py`` at n0=14, at n0=18 wl=0.32, at n0=20 wl=0.45 and at n0=14 wl=0.3, then ``make``.
``signoff run signoff/ring_core.toml --only drc,lvs`` passed on each, with cells 40.0 to 43.6 um wide and
55.3 to 57.1 um high.

Wiring capacitance
------------------

The tables sum every capacitor of Magic's netlist on the net, to ground and to other nets: the cell outputs
from ``build/extracted/delay_cell.spice`` (``signoff extract signoff/ring_core.toml delay_cell``), the ring
nets from ``build/layout/ring_core.extracted.spice`` (``make extract``). The other output is n1 for p1, outn
for outp, and so on. Before is commit 67f2952, after is commit ade2860.

==========  ======  ========  ========  ========  ==============  ========
Net         Tree    Total     vdd       vss       other output    others
==========  ======  ========  ========  ========  ==============  ========
outp        before  31.4 fF   19.1 fF   3.5 fF    2.6 fF          6.3 fF
outp        after   23.5 fF   12.3 fF   4.3 fF    1.7 fF          5.1 fF
outn        before  28.1 fF   16.5 fF   3.0 fF    2.6 fF          6.0 fF
outn        after   22.6 fF   13.9 fF   2.1 fF    1.7 fF          4.8 fF
p1          before  43.9 fF   19.8 fF   7.0 fF    6.7 fF          10.3 fF
p1          after   31.3 fF   12.5 fF   7.9 fF    3.7 fF          7.2 fF
n1          before  40.7 fF   17.5 fF   7.1 fF    6.7 fF          9.4 fF
n1          after   31.3 fF   14.1 fF   6.6 fF    3.7 fF          6.9 fF
p4          before  49.5 fF   22.1 fF   10.2 fF   4.6 fF          12.7 fF
p4          after   38.0 fF   13.7 fF   12.7 fF   2.8 fF          8.9 fF
n4          before  45.3 fF   22.0 fF   7.4 fF    4.6 fF          11.3 fF
n4          after   36.8 fF   14.3 fF   9.3 fF    2.8 fF          10.5 fF
==========  ======  ========  ========  ========  ==============  ========

p2 and p3 carry 31.3 and 31.5 fF (43.1 and 42.9 fF before), n2 and n3 31.5 and 31.2 fF (40.6 and 40.5 fF).
Each ring net carries its cell's output and 8 to 9 fF more (14 to 15 fF on p4 and n4): the input wiring of the
next stage (inp 4.5 fF and inn 5.2 fF, against 6.7 and 7.4 fF before) and the Metal5 link with its via stacks.
The outputs of a cell couple by 1.7 fF and its two inputs by 0.9 fF (1.9 fF before), and the tail couples 1.8
fF to each output. The rest of the others column is mostly the diode-gate bar of segment 4 and the other
stages' links. The ring nets stay well above the wire that the sizes assume (failure note Extracted core at
half the schematic's frequency, section Still open).

The diode-gate nets keep their figures from the segment rows.

==================================  ========================  =========================================
Net                                 Extracted                 Largest parts
==================================  ========================  =========================================
delay_cell tail                     17.6 fF                   vss 11.4 fF
stage 1 gp0 to gp4                  0.7, 0.9, 2.2, 2.6,       vdd 0.5 to 1.4 fF, the gn bar of the
                                    3.1 fF                    same segment 0.8 fF (segments 2 to 4)
stage 1 gn0 to gn4                  0.8, 1.0, 2.1, 2.5,       vdd 0.6 to 1.7 fF, the gp bar of the
                                    3.4 fF                    same segment 0.8 fF (segments 2 to 4)
==================================  ========================  =========================================

The drawing before the segment rows (commit 97349e0) had the switch and parking devices of every segment in
one band between the diode rows, and its diode-gate nets carried 10.9 to 20.6 fF each (gp0 10.9 fF, gp4
16.9 fF, gn4 21.0 fF), mostly to the neighbouring diode-gate nets. The first drawing had 69 fF on each cell
output: 102 load fingers of 0.25 um a side, each with its own strip, spread over five bands. Stacked unit
islands, lines over the rows and the loss of the n-channel switch row brought it to under half.
``spice/core_wires.spice`` carries the extracted output figures for the benches that run the core's
schematic: the cell's output, and the rest of the ring net as the wire between stages. The diode-gate nets are
not carried there, because they are inside the cell.

Own extraction
--------------

Magic's netlist of the core (``signoff extract``, written to ``build/extracted/ring_core.spice``) has every
finger as a device of its own, 1725 devices with the dummies. ``make extract`` runs ``layout/extract.py``,
which writes ``build/layout/ring_core.extracted.spice``: Magic's fingers merged where they are in parallel
(same model, size, gate, bulk and diffusion nets) into one instance with m and the mean of their drawn
junction areas and perimeters, the dummies left out, and every capacitor of Magic's netlist, summed where
several join the same two nets. The result has the schematic's 270 devices. ``signoff/tauringtrim.toml``
names it as the ``extracted`` netlist of ``ring_core``, and signoff matches it against the schematic and
compares its capacitance with Magic's before each run.

Every bench of ``signoff/tauringtrim.toml`` but ``mc`` runs this netlist. The deck benches reach it through
``spice/tauringtrim.spice``, and ``trim`` and ``loop`` list ``ring_core`` among their cells. The ``mc`` bench
does not, so its copy of the macro keeps the core's schematic, and ``benches/session.py`` adds the wire loads
of ``spice/core_wires.spice`` to every copy that keeps it. A deck bench run with ``--schematic`` has no wire
load on the core.

The ``osc`` bench at tt (``signoff sim ... osc --corner tt``, commit 901a38a) gave the same frequency on both
netlists. The CPU time is that of the whole ``signoff sim`` command under ``/usr/bin/time``.

=====================================  ===========  =============
Core netlist                           Frequency    CPU
=====================================  ===========  =============
Magic's extraction                     1.2379 GHz   90.2 s
own extraction                         1.2379 GHz   19.8 s
=====================================  ===========  =============

An extraction that keeps the schematic's devices (ng fingers on one instance) and adds Magic's capacitors ran
10% fast, because the kit's model gives an instance of many fingers less overlap and fringe capacitance than
as many single fingers (failure note Own extraction faster than Magic's).
