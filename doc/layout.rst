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

The cell is 46.4 um wide and 66.91 um high. Its devices stand in rows of fingers, and the rows stand in
horizontal bands. Each band has the gate lines of its rows below them and the source and drain lines above
them, in Metal2 across the band. Columns join the lines of one net in different bands, in Metal4 for outp,
outn, vdd and vss and in Metal3 for every other net. The tallest row of a band, if it is at least 0.9 um high,
carries the lines of its own diffusion nets over itself, spread to its edges, so that no Metal1 climbs from its
strips to a line above. The n-channel half sits between two substrate ties with vss straps. The p-channel half
is one n-well with a tie and strap of vdd at its bottom, above the load row and at its top.

Unit devices keep their size. A row whose devices all have a multiple of four (or two) fingers stands them in
columns of four (or two) islands under one gate, 0.21 um apart, so a segment of 16 units of 0.3 um by
0.34 um is four columns long and each finger is still the unit the schematic simulates.

==============  ==========================================  ====================  ============================
Band            Devices                                     Finger W/L            Arrangement
==============  ==========================================  ====================  ============================
tail            tb, t1 to t4                                4.0/0.3 um            mirrored about the middle
tail            t0                                          4.0/0.3 um            a row of its own
pair            m1, m2 (6 fingers each)                     2.1/0.13 um           A B B A ..., common centroid
pair            kp, kn                                      0.5/0.13 um           kp left of the pair, kn right
load0           lbp, lp2 to lp4 and their n twins           0.3/0.34 um           columns of 4, A A B B B B A A
upper segments  segment 4, the base units, segment 3        see below             one segment row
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

The five cells abut in one row: the replica, then stages 1 to 4. The core is 232 um by 66.91 um (15523 um2).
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
from ``signoff run signoff/ring_core.toml`` in the clean-clone CI check of commit 68d7fec, which ended in SIGNOFF
PASS, and from ``make rules`` in the same check.

================  =====================================  ===========================================
Check             Item                                   Result
================  =====================================  ===========================================
drc               kit KLayout deck, both cells           no violation
lvs               delay_cell                             58 devices and 25 ports match
lvs               ring_core                              290 devices and 36 ports match
pex               delay_cell, ring_core                  342.2 fF, 1725 fF of wiring
area              delay_cell, ring_core                  3105 um2, 15523 um2
faults            stage 4 tails open                     caught by lvs
spec              core_swing                             1.376 to 1.490 V (least at ff_hot)
spec              core_track                             0.39 to 7.39 mV (most at ff_hot)
rules             LU.b, own script                       9.65 um at most
rules             wide-metal spacing, own script         0.13 um margin (Metal2)
================  =====================================  ===========================================

The script was also run on copies of commit 1b8010a with the schematic written by ``python3
xschem/delay_cell.py`` at n0=14, at n0=18 wl=0.32, at n0=20 wl=0.45 and at n0=14 wl=0.3, then ``make``.
``signoff run signoff/ring_core.toml --only drc,lvs`` passed on each, with cells 40.0 to 43.6 um wide and
55.3 to 57.1 um high. The present script passed the same check with 16 base units of 0.35 by 0.25 um and with
24 base units of 0.3 um by 0.28, 0.29, 0.30, 0.33 and 0.34 um (the attempts of the failure note Diode switches that
let go at the low level). A unit narrower than 0.3 um cannot stand in columns, and at 0.255 um the cell was
76.6 um wide.

Wiring capacitance
------------------

The table sums every capacitor of ``build/layout/ring_core.extracted.spice`` (``make extract``) on the net, to
ground and to other nets. The other output is n1 for p1, and so on. Before is commit b93b27e, with p-channel
switches inside the segment rows, after is commit 6049675.

==========  ======  ========  ========  ========  ==============  ========
Net         Tree    Total     vdd       vss       other output    others
==========  ======  ========  ========  ========  ==============  ========
p1          before  31.3 fF   12.5 fF   7.9 fF    3.7 fF          7.2 fF
p1          after   39.1 fF   10.3 fF   13.9 fF   6.8 fF          8.1 fF
n1          before  31.3 fF   14.1 fF   6.6 fF    3.7 fF          6.9 fF
n1          after   40.6 fF   13.8 fF   11.8 fF   6.8 fF          8.3 fF
p4          before  38.0 fF   13.7 fF   12.7 fF   2.8 fF          8.9 fF
p4          after   46.4 fF   11.6 fF   19.0 fF   5.7 fF          10.1 fF
n4          before  36.8 fF   14.3 fF   9.3 fF    2.8 fF          10.5 fF
n4          after   47.1 fF   14.0 fF   15.2 fF   5.7 fF          12.2 fF
==========  ======  ========  ========  ========  ==============  ========

p2, p3, n2 and n3 carry 39.0 to 40.8 fF. The replica's outputs carry 31.0 and 31.9 fF. With the loads of
0.34 um of commit 57249bd every net carries 0.05 to 0.06 fF more, and the replica's 31.1 and 31.9 fF are what
``spice/core_wires.spice`` takes as a cell's own output, the rest of each ring net being the wire between
stages. The outputs gained the switch rows' output lines, which run under each segment row to the output
columns and lie over the substrate (vss). The two lines stand 1 um apart, and a cell's outputs couple by 6.8 fF
(10.7 fF with the lines 0.5 um apart).

The diode-gate nets of stage 1, in the order of segments 0 to 4 and the base units:

==================================  ===========================================================
Net                                 Extracted
==================================  ===========================================================
gp0 to gp4, gpb                     0.69, 0.92, 2.53, 2.78, 3.78, 4.91 fF
gn0 to gn4, gnb                     0.70, 0.96, 2.24, 2.71, 3.30, 4.97 fF
==================================  ===========================================================

A unit of segment 4 or of the base carries 0.20 to 0.24 fF, a unit of segment 0 0.70 fF, because each bar and
its drop to the switch have a length of their own whatever the group. The bars of the p and n sides of one
group couple by about 0.8 fF in segments 2 to 4.

Own extraction
--------------

Magic's netlist of the core (``signoff extract``, written to ``build/extracted/ring_core.spice``) has every
finger as a device of its own, 1840 devices with the dummies. ``make extract`` runs ``layout/extract.py``,
which writes ``build/layout/ring_core.extracted.spice``: Magic's fingers merged where they are in parallel
(same model, size, gate, bulk and diffusion nets) into one instance with m and the mean of their drawn
junction areas and perimeters, the dummies left out, and every capacitor of Magic's netlist, summed where
several join the same two nets. The result has the schematic's 290 devices. ``signoff/tauringtrim.toml``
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
