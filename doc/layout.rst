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

The cell is 40.8 um wide and 62.1 um high. Its devices stand in rows of fingers, and the rows stand in
horizontal bands. Each band has the gate lines of its rows below them and the source and drain lines above
them, in Metal2 across the band, and Metal3 columns join the lines of one net in different bands. The tallest
row of a band, if it is at least 0.9 um high, carries the Metal2 lines of its own diffusion nets over itself,
spread to its edges, so that no Metal1 climbs from its strips to a line above. The n-channel half sits between
two substrate ties with vss straps. The p-channel half is one n-well with a tie and strap of vdd at its
bottom, above the first load row and at its top.

Unit devices keep their size. A row whose devices all have a multiple of four (or two) fingers stands them in
columns of four (or two) islands under one gate, 0.21 um apart, so a segment of 16 units of 0.37 um by
0.25 um is four columns long and each finger is still the unit the schematic simulates.

==============  ==========================================  ====================  ============================
Band            Devices                                     Finger W/L            Arrangement
==============  ==========================================  ====================  ============================
tail            tb, t1 to t4                                2.0/0.3 um            mirrored about the middle
tail            t0                                          2.0/0.3 um            a row of its own
pair            m1, m2 (6 fingers each)                     2.0/0.13 um           A B B A ..., common centroid
pair            kp, kn                                      0.5/0.13 um           sharing their vss strip
load0           lbp, lp2 to lp4 and their n twins           0.37/0.25 um          columns of 4, A A B B B B A A
load1           dbp, dbn                                    0.37/0.25 um          columns of 4, A A B B B B A A
upper segments  segments 4 and 3                            see below             one segment row
lower segments  segments 2, 1 and 0, then lp1, lp0, ln1,    see below             one segment row
                ln0
==============  ==========================================  ====================  ============================

Fingers under 0.30 um get dogbone contact pads 0.07 um clear of the gate. Each row ends in a dummy finger on
its rail. Where a row ends on a signal strip, the dummy stands on an island of its own (see the failure note
Dummy fingers carrying a net's junction area). The output lines keep 1 um from their neighbours in Metal2 and
Metal3, and the column order of the right half mirrors the left.

Segment rows
~~~~~~~~~~~~

A segment row holds whole trim segments side by side. Each segment is drawn from left to right as its p
switch (spp, 0.3/0.13 um fingers), its p parking device (sup, 0.15/0.13 um), the diodes of both sides
(dp and dn, 0.37/0.25 um) with a dummy at each end, the n parking device (sun) and the n switch (spn). The
diodes stand two columns at a time, A A B B B B A A, in columns of four units for segment 4, two for segment 3
and single units below, so that each side has four columns where the segment has enough units. The switches
of segments 2 to 4 stand in columns too. The switch and parking devices get a dummy only at the two ends of
the whole row.

The diode gates are contacted just below the diffusion: gp0 to gp4 on a Metal1 bar 0.40 um below the row,
gn0 to gn4 on a bar 0.86 um below it. The gp (gn) strips of the segment's own switch and parking device drop
onto the same bar. Every other gate of the row (off, on and the dummies) is contacted 1.32 um below the row,
under both bars, so the bars are crossed only by poly. A diode-gate net is therefore one Metal1 bar as long
as its segment, with no Metal2 or Metal3, and its wire capacitance follows the segment's weight (table in
Wiring capacitance). A segment row has no vdd bus, because its bars take that place. Its strips are only as
tall as their own device and climb to their own line over the row.

The control lines (vcp, vcp0 to vcp4, on0 to on4, off0 to off4) and the supply straps run the whole cell
width, so that abutted cells join. The tail lines (tailb, tail0 to tail4) stop 0.15 um short of each edge.

Ring core
---------

The five cells abut in one row: the replica, then stages 1 to 4. The core is 204 um by 62.1 um (12675 um2).
Between the stages, short Metal2 pieces join the tail lines. None join the replica's, whose tails are vbn and
rtail0 to rtail4. Metal4 lines on a 1 um pitch over the cells join the stage outputs to the next inputs,
stage 4 crossed into stage 1, and tie the replica's inputs to vdd and vcp and the kick inputs to vss, except
stage 1's kickp, which is the port en_off. Every port of ``ring_core`` is labelled in the top cell, on Metal2
for the control, tail and supply lines and on Metal4 for en_off, rlow, rhigh and p1 to n4.

Sign-off
--------

``signoff/ring_core.toml`` is a configuration of kind analog with both cells. Its bench ``core_ring``
(``benches/core_ring.sp``) runs the extracted core at code 16 and Vc 0.80 V, biased by the replica amplifier
from its schematic and loaded by four ``buffer_load`` cells, for 8 ns at tt, ss_cold and ff_hot. Its planted
fault, ``tests/faults/stage4_tails_open.patch``, leaves stage 4's tail lines unjoined. The figures below are
from ``signoff run signoff/ring_core.toml -j 2`` of commit e15a707, which ended in SIGNOFF PASS after 94 s
of wall time and 147 s of CPU, and from ``make rules`` on the same layout.

================  =====================================  ===========================================
Check             Item                                   Result
================  =====================================  ===========================================
drc               kit KLayout deck, both cells           no violation
lvs               delay_cell                             54 devices and 30 ports match
lvs               ring_core                              270 devices and 41 ports match
pex               delay_cell, ring_core                  296.6 fF, 1502 fF of wiring
area              delay_cell, ring_core                  2535 um2, 12675 um2
faults            stage 4 tails open                     caught by lvs
spec              core_swing                             1.404 to 1.657 V (least at ff_hot)
spec              core_track                             0.50 to 2.49 mV (most at ff_hot)
rules             LU.b, own script                       7.65 um at most
rules             wide-metal spacing, own script         0.23 um margin (Metal2)
================  =====================================  ===========================================

Wiring capacitance
------------------

The table sums every capacitor of Magic's netlist on the net, to ground and to other nets
(``signoff extract signoff/ring_core.toml delay_cell ring_core`` of commit 4f44f28, summed by net).

==================================  ========================  =========================================
Net                                 Extracted                 Largest parts
==================================  ========================  =========================================
delay_cell outp, outn               31.4, 28.1 fF             vdd 19.1 and 16.5 fF, each other 2.6 fF
delay_cell tail                     17.4 fF                   vss 11.5 fF
ring_core p1 to p3, n1 to n3        42.9 to 43.9, 40.5 to
                                    40.7 fF
ring_core p4, n4                    49.5, 45.3 fF
stage 1 gp0 to gp4                  0.7, 0.9, 2.2, 2.6,       vdd 0.5 to 1.4 fF, the gn bar of the
                                    3.2 fF                    same segment 0.8 fF (segments 2 to 4)
stage 1 gn0 to gn4                  0.8, 1.0, 2.2, 2.5,       vdd 0.6 to 1.6 fF, the gp bar of the
                                    3.5 fF                    same segment 0.8 fF (segments 2 to 4)
==================================  ========================  =========================================

The drawing before the segment rows (commit 97349e0) had the switch and parking devices of every segment in
one band between the diode rows, and its diode-gate nets carried 10.9 to 20.6 fF each (gp0 10.9 fF, gp4
16.9 fF, gn4 21.0 fF), mostly to the neighbouring diode-gate nets, and its cell outputs 27.7 and 31.6 fF. The
first drawing had 69 fF on each cell output: 102 load fingers of 0.25 um a side, each with its own strip,
spread over five bands. Stacked unit islands, lines over the rows and the loss of the n-channel switch row
brought it to under half. Diode columns that stand two at a time share every output strip, which keeps the
segment rows' output wire at the earlier figure. ``spice/core_wires.spice`` carries the extracted output
figures for the benches that run the core's schematic. The diode-gate nets are not carried there, because
they are inside the cell.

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
