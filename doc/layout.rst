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

The cell is 41.4 um wide and 112.6 um high. Its devices stand in rows of fingers, and the rows stand in
horizontal bands. Each band has the gate lines of its rows below them and the source and drain lines above
them, all in Metal2 across the band, and Metal3 columns join the lines of one net in different bands. The
n-channel half sits on a substrate tie and strap of vss at the bottom and one at its top. The p-channel half
is one n-well with a tie and strap of vdd at its bottom, its middle and its top, so that every P+ area is
within 20 um of a well tie and every N+ area outside the well within 20 um of a substrate tie.

=========  ==========================================  ==============  ====================================
Band       Devices                                     Finger W/L      Arrangement
=========  ==========================================  ==============  ====================================
tail       tb, t0 to t4 (51 fingers)                   1.75/0.3 um     mirrored about t0 in the middle
pair       m1, m2 (8 fingers each)                     2.0/0.25 um     A B B A A B B A ..., common centroid
pair       kp, kn (1 finger each)                      0.5/0.13 um     sharing their vss strip
switch_n   snp0 to snp4, snn0 to snn4                  0.15/0.13 um    p side left, n side mirrored
switch_p   spp0 to spp4, spn0 to spn4                  0.15/0.13 um    p side left, n side mirrored
load0      lbp, lp1 and their n twins                  0.25/0.25 um    units of two fingers, A B B A
load1      dbp, dp1 and their n twins                  0.25/0.25 um    units of two fingers, A B B A
load2      lp4, lp2 and their n twins                  0.25/0.25 um    units of two fingers, A B B A
load3      dp4, dp2 and their n twins                  0.25/0.25 um    units of two fingers, A B B A
load4      lp3, dp3, lp0, dp0 and their n twins        0.25/0.25 um    units of two fingers, A B B A
load4      sup0 to sup4, sun0 to sun4                  0.15/0.13 um    pairs sharing a vdd strip
=========  ==========================================  ==============  ====================================

Fingers under 0.30 um get dogbone contact pads 0.07 um clear of the gate. Each row ends in a dummy finger
whose gate and diffusion are on the rail (vss or vdd). Where a row ends on a signal strip, the dummy stands on
an island of its own, because Magic's extraction gives a dummy with drain, gate and source on a signal net the
junction area of the whole net (see the failure note Dummy fingers carrying a net's junction area).

The output lines keep 1 um from their neighbours in Metal2 and Metal3, the bands alternate which output takes
the line nearest the row, and the column order of the right half mirrors the left, so that both outputs carry
the same wiring. In the tail, pair, load and park rows the rail strips are joined by a Metal1 bus between the
diffusion and the gate contacts, so that no rail stripe runs beside an output stripe, and a supply line in
Metal2 runs between the two output lines of each load band as a shield.

The control lines (vcp, vcp0 to vcp4, on0 to on4, off0 to off4) and the supply straps run the whole cell
width, so that abutted cells join. The tail lines (tailb, tail0 to tail4) stop 0.15 um short of each edge.

Ring core
---------

The five cells abut in one row: the replica, then stages 1 to 4. The core is 207 um by 112.6 um. Between the
stages, short Metal2 pieces join the tail lines. None join the replica's, whose tails are vbn and rtail0 to
rtail4. Metal4 lines over the cells join the stage outputs to the next inputs, stage 4 crossed into stage 1,
and tie the replica's inputs to vdd and vcp and the kick inputs to vss, except stage 1's kickp, which is the
port en_off. Every port of ``ring_core`` is labelled in the top cell, on Metal2 for the control, tail and
supply lines and on Metal4 for en_off, rlow, rhigh and p1 to n4. The port rhigh, the replica's high output,
exists so that a simulation of the core's schematic can load it (see below).

Sign-off
--------

``signoff/ring_core.toml`` is a configuration of kind analog with both cells. Its bench ``core_ring``
(``benches/core_ring.sp``) runs the extracted core at code 16 and Vc 0.80 V, biased by the replica amplifier
from its schematic and loaded by four ``buffer_load`` cells, for 8 ns at tt, ss_cold and ff_hot. Its planted
fault, ``tests/faults/stage4_tails_open.patch``, leaves stage 4's tail lines unjoined.

The figures below are from ``signoff run signoff/ring_core.toml -j 2`` of commit 6ff68ad, with the present
sizes (pair 16 um by 0.25 um), which ended in SIGNOFF PASS. An earlier run with ``-j 1`` took 4.3 minutes of
CPU. The wiring capacitance and the extracted frequency below are from the cell before the stronger stack (pair
13.5 um by 0.3 um), drawn by the same script; they were not measured again.

================  =====================================  ===========================================
Check             Item                                   Result
================  =====================================  ===========================================
drc               kit KLayout deck, both cells           no violation
lvs               delay_cell                             64 devices and 30 ports match
lvs               ring_core                              320 devices and 41 ports match
area              delay_cell, ring_core                  4662 um2, 23309 um2
faults            stage 4 tails open                     caught by lvs
================  =====================================  ===========================================

================  ==========  ==================  =====  ======  =======
Row               Limit       Corner              Swing  Track   vbn
================  ==========  ==================  =====  ======  =======
core_swing        1.0 V min   tt                  1.453  0.063   0.450 V
core_track        20 mV max   ss_cold             1.498  1.436   0.516 V
                              ff_hot              1.357  4.077   0.393 V
================  ==========  ==================  =====  ======  =======

Swing is the peak-to-peak differential swing of stage 4 in V, and track is the replica's low level against vcp
in mV.

Wiring capacitance
------------------

The schematic estimated 5 fF of wire on each cell output and 3 fF (6 fF for stage 4) between stages. The
extracted netlists (``signoff extract signoff/ring_core.toml delay_cell ring_core``) hold far more. The table
sums every capacitor of the extracted netlist on the net, to ground and to other nets.

============================  ==========  ==================  =====================================
Net                           Estimate    Extracted           Largest parts
============================  ==========  ==================  =====================================
delay_cell outp               5 fF        69.2 fF             vdd 31.8 fF, gp4 7.2 fF, vss 6.0 fF
delay_cell outn               5 fF        69.9 fF             vdd 32.2 fF, gn4 7.0 fF, vss 6.8 fF
delay_cell tail               none        19.7 fF             vss 11.8 fF, outp 3.0 fF, outn 1.5 fF
ring_core p1, n1              8 fF        85.2 fF, 86.9 fF    vdd, vss, n1 to p1 10.7 fF
ring_core p4, n4              11 fF       89.8 fF, 88.4 fF    vdd, vss, p4 to n4 6.4 fF
============================  ==========  ==================  =====================================

Most of it is the coupling of the output's Metal1, Metal2 and Metal3 to the supplies over the length of the
interdigitated rows: 102 load fingers of 0.26 um on each side need an output strip every second finger.

The effect on the ring is large. The ``core_ring`` bench at tt, lengthened to 12 ns to count periods, runs at
1.449 GHz on the schematic of the core (``--schematic``, with no wire estimate) and at 0.601 GHz on the
extracted core. On the drawing before the rail buses, which has the same devices, the extracted core ran at
1.437 GHz with every capacitor of its netlist removed by hand, so the devices agree with the schematic and the
loss is the wiring. The ``osc`` bench of ``signoff/tauringtrim.toml`` on the extracted core (``signoff sim
signoff/tauringtrim.toml osc --corner tt``) gives 0.599 GHz at code 16 against 1.297 GHz from the schematic,
read from its waveform with 3 periods because its post wants 8. That run took 133 s of CPU, and the same bench
on the schematic (``--schematic``) 18 s. The schematic's sizes assume 8 fF on each ring net (11 fF at stage
4), so the ring misses the centred row on its layout (see the failure note Extracted core at half the
schematic's frequency).

Benches on the extracted core
-----------------------------

Each bench below was run once at tt with ``signoff sim signoff/tauringtrim.toml BENCH --corner tt``, with the
configuration of commit f323ce6, which gave ``ring_core`` its layout key, and the cell before the stronger
stack. The other corners were not run. The configuration now runs the own extraction (see below).

=========  ==========================================================  ========  ===========================
Bench      Result                                                      CPU       Rows
=========  ==========================================================  ========  ===========================
osc        4 whole periods after settling, fewer than 8; 0.599 GHz     133 s     centred, ck_duty: no figure
trim       stops at code 0: 3 whole periods; 0.413 GHz                 114 s     all trim rows: no figure
startup    8 half periods after en, fewer than 10                      724 s     startup rows: no figure
supply     3 whole periods after settling, fewer than 4                571 s     supply: no figure
replica    track error 1.08 mV                                         47 s      replica_track: met
loop       phase margin 80.4 deg at least                              118 s     loop_stability: met
jitter     0.789 ps, with the ring at 0.596 GHz                        258 s     jitter (stretch): met
=========  ==========================================================  ========  ===========================

The frequencies in the first two rows were read from the benches' waveforms with fewer periods than their
measurements accept. The ``vc_range`` bench was not run. The ``jitter`` bench takes its noise from
schematic delay cells with 5 fF on each output, and only its ring run uses the extracted core.

Own extraction
--------------

Magic's netlist of the core (``signoff extract signoff/ring_core.toml ring_core``, written to
``build/extracted/ring_core.spice``) has every finger as a device of its own, 2145 devices against the
schematic's 320. ``make extract`` runs ``layout/extract.py``, which writes
``build/layout/ring_core.extracted.spice``: the schematic's devices, flattened, with their ng and m and the
kit's junction estimate, and every capacitor of Magic's netlist on the same nets (1807 capacitors, 3562 fF).
Only capacitors in parallel on one pair of nets are summed. The devices keep the kit's default
``pre_layout=1``, while signoff gives Magic's devices ``pre_layout=0``. ``signoff/tauringtrim.toml`` names the
file as the ``extracted`` netlist of ``ring_core``, and signoff matches it against the schematic and compares
its capacitance with Magic's before each run.

Every bench of ``signoff/tauringtrim.toml`` but ``mc`` runs this netlist. The deck benches reach it through
``spice/tauringtrim.spice``, and ``trim`` and ``loop`` list ``ring_core`` among their cells. The ``mc`` bench
does not, so its copy of the macro keeps the core's schematic, and ``benches/session.py`` adds the estimated
wire loads of ``spice/core_wires.spice`` to every copy that keeps it. The macro itself no longer holds them, so
a deck bench run with ``--schematic`` has no wire estimate on the core.

The ``osc`` bench at tt (``signoff sim signoff/tauringtrim.toml osc --corner tt``) was run on the three
netlists of the core. The schematic figure is from commit 6ca9f41, the other two from commit 5dd41c3, Magic's
with a copy of the configuration that leaves out the ``extracted`` key. On the drawn core the bench's post
fails, because ck has fewer than the 8 periods it wants in 12 ns, so those two frequencies were read from
``osc.txt`` over 4 periods with ``tauringtrim.measure.frequency``. The CPU time is ngspice's user time for the
bench's deck, run again by hand in its folder with two simulations at once on the shared machine.

=====================================  ===========  ===============
Core netlist                           Frequency    ngspice CPU
=====================================  ===========  ===============
schematic with estimated wire loads    1.3009 GHz   19.3 to 23.7 s
Magic's extraction                     0.5869 GHz   102 to 116 s
own extraction                         0.5917 GHz   19.1 to 22.9 s
=====================================  ===========  ===============

The own extraction runs 0.8% faster than Magic's, at the cost of the schematic. The agreement is the sum of
two larger terms of opposite sign. Magic's drawn fingers give each ring net 25 to 35% more junction area than
the kit's estimate for the same ng (8.14 against 6.01 um2 of p-channel drain on each output), which slows
Magic's ring. The kit's ``pre_layout=1`` adds gate overlap capacitance that Magic's netlist does not hold,
which slows the own one. With ``pre_layout=0`` on its devices the own extraction ran at 0.6436 GHz, 9.7% above
Magic's, and Magic's netlist with its drawn junction areas removed ran at 0.5777 GHz. Magic finds 0.35 fF
between the gate and the drain of a 16 um pair device, where the 9 nm longer overlap of ``pre_layout=1``
comes to roughly 2 fF by hand calculation.
Moving every coupling capacitor to vss saved about 2 s of 19 s in one run and lowered the frequency by 1.6%,
so all of them are kept.

With the own extraction at tt, ``trim`` stops at code 0, with 3 whole periods at 0.408 GHz where it needs 4,
``replica`` gives a track error of 1.22 mV and ``loop`` a phase margin of 80.0 deg at least. ``signoff sim
signoff/tauringtrim.toml mc --corner tt --samples 2`` ran on the schematic with its wire loads and gave
0.863, 1.311 and 1.630 GHz at codes 0, 16 and 31 in its first sample at -40 C.
