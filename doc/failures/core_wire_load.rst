Extracted core at half the schematic's frequency
================================================

With ``ring_core`` extracted from its layout, the ring runs at 0.599 GHz at code 16 and Vc 0.80 V at tt
(``signoff sim signoff/tauringtrim.toml osc --corner tt``), against 1.297 GHz from the schematic. The
``osc`` bench's post rejects the run, because 10 ns hold only 4 whole periods after settling, so the rows
centred and ck_duty are not measured. The figure above comes from the same ``osc.txt`` read with at least 3
periods.

Cause
-----

The schematic allows 5 fF of wire on each cell output and 3 fF (6 fF at stage 4) between stages. The drawn
cell has 69 fF on each output and the core 85 to 90 fF on each ring net, mostly coupling to the supplies.
Each side of the cell has 102 load fingers of 0.26 um and 62 switch fingers of 0.15 um, interdigitated with
the other side, and every second strip of those rows is an output strip with its own Metal1 and its share of
Metal2 lines across the rows. In the ``core_ring`` bench at tt, the extracted core with its capacitors removed
runs at 1.437 GHz and the schematic of the core at 1.449 GHz, so the devices match and the whole loss is the
wiring.

The load rows carry most of it. A copy of the script that leaves out the five load bands, extracted by Magic
in the same style, gives 27.7 fF on outp against 69.2 fF for the whole cell.

Fix
---

Spacing the output lines 1 um from their neighbours and balancing the two sides brought the outputs from
111 fF and 125 fF down to 72 fF each, and rail buses under the rows to 69 fF, which left the ring's frequency
where it was. The cell was then redrawn: unit loads in columns of four islands under one gate, the output
lines over their rows, no n-channel diode switches and a minimum-length pair of 12 um. Each cell output carries
28 to 32 fF and each ring net 39 to 49 fF (Magic's extraction of commit 901a38a), and code 16 runs at
1.238 GHz at tt on the extracted core.

Output wiring
-------------

The redrawn core still ran slow. On commit 67f2952 each ring net carried 40.5 to 49.5 fF (p1 43.9 fF, of
which 19.8 fF to vdd, 7.0 fF to vss and 6.7 fF to n1), against the 5 fF of cell output and 3 to 6 fF between
stages that the sizes assume, and code 31 ran at 1.115 GHz at ss_cold where 1.25 GHz is needed. Magic's
extraction of a working copy of the cell with the output columns cut from their lines, so that each band's
part of an output became a net of its own, showed where the wire was. That copy had its output columns in
Metal4 and was otherwise drawn as commit 67f2952. The segment rows held the most (8.1 fF of outp in the lower
one, 7.4 fF of it to vdd), because a vdd line ran 0.39 um from each output over their whole length. The load
rows held 4 to 5 fF each, the base diodes' gate lines 2.7 fF, each column 3.2 fF and the pair band 3.4 fF.

The cell and the core were redrawn (commits 0d9c570 to ade2860, document Layout of the ring core, section
Output wiring):

- only the outputs over the segment rows, outp in Metal3 and outn in Metal2 over every p-channel row;
- the output and vdd columns in Metal4;
- the links in Metal5 rows over the pair, those that do not overlap sharing a row, 2 um apart where they
  carry opposite phases;
- the base diodes in the upper segment row, each gate contacted above the row and joined to its own drain,
  which removes a band, the diodes' gate lines and 8 um of height;
- the pair's tail line between its output lines and the dummy gates' line between inp and inn, and each kick
  device on its own output's side.

The cell outputs fell from 31.4 and 28.1 fF to 23.5 and 22.6 fF and the ring nets to 31.2 to 31.5 fF (38.0
and 36.8 fF for p4 and n4). The two outputs of a cell couple by 1.7 fF, p1 and n1 by 3.7 fF (table in that
document, section Wiring capacitance).

The osc runs below are ``signoff sim signoff/tauringtrim.toml osc --corner C --at code=0,16,31 -j 1 --out
build/osc_redrawn_C`` on the extracted core of commit ade2860. Before is the same command on commit 67f2952
at tt, and at ss_cold and ff_hot the runs recorded in the failure note Diode-gate wiring bends the trim
(commit 4f44f28, the same layout). CPU is the user time of the whole command under ``/usr/bin/time``.

=========  ======  ==============  ==============  ==============  ========
Corner     Tree    code 0          code 16         code 31         CPU
=========  ======  ==============  ==============  ==============  ========
tt         before  no value        1.2863 GHz      1.6130 GHz      47 s
tt         after   0.9000 GHz      1.4753 GHz      1.8353 GHz      42 s
ss_cold    before  no value        0.8926 GHz      1.1154 GHz      47 s
ss_cold    after   no value        1.0353 GHz      1.2842 GHz      38 s
ff_hot     before  1.1003 GHz      1.8578 GHz      2.3528 GHz      49 s
ff_hot     after   1.2702 GHz      2.1160 GHz      2.6536 GHz      39 s
=========  ======  ==============  ==============  ==============  ========

The ring runs 13 to 16% faster at every corner, and code 31 reaches 1.284 GHz at ss_cold. The osc bench gave
no value where its run held fewer than the 8 whole periods that it needs after settling (7 at tt before, 6 at
ss_cold after). At ff_hot code 0 now runs at 1.270 GHz, above the 1.25 GHz that the trim must reach from below
there. Code 31 at ss_cold still lies only 1.1% above code 0 at ff_hot (1.4% before), so the window that holds
1.25 GHz at both corners has moved up with the ring rather than grown, and the sizes must bring it back around
1.25 GHz.

The trim bench was run twice, on commit c7f922c, whose ring nets carry 1.5 fF more than those of commit
ade2860 (32.7 to 33.0 fF): ``signoff sim signoff/tauringtrim.toml trim --corner C -j 1 --out
build/trim_redrawn_C``.

=========  ==========  ============  ============  ====================  ==========  ========  =======
Corner     error_pct   code 31       code 0        largest step          least step  power     CPU
=========  ==========  ============  ============  ====================  ==========  ========  =======
ss_cold    0.29%       1.2582 GHz    0.6429 GHz    4.23% (code 1 to 2)   0.94%       4.16 mW   351 s
ff_hot     stopped     not run       1.2433 GHz    4.95% (code 1 to 2)   1.52%       stopped   151 s
=========  ==========  ============  ============  ====================  ==========  ========  =======

At ss_cold the trimmed code is 30, and the last round's drawing gave 10.76% and 1.1156 GHz at code 31 (failure
note Diode-gate wiring bends the trim), so reach_slow and the trimmed error are met there on this drawing, and
the largest step still misses 4%. At ff_hot the bench stopped, because ngspice met a singular matrix in the
operating point of code 17 and reached it by source stepping, which the bench's session does not accept as it
does gmin stepping. The ff_hot figures above are ``benches.session.ring_frequency`` of the bench's own run
files for codes 0 to 17, so its steps cover those codes only.

Attempts that did not help, each measured by ``make layout extract`` on a working copy of the script (not in
the project's history):

1. The vdd line taken out from between the outputs with both lines in Metal2: outp fell from 31.4 to 30.1 fF,
   but the coupling between the outputs rose from 2.6 to 4.2 fF.
2. Segment rows 2.2 um high instead of 1.6 um, to hold the outputs' lines farther apart: outp 27.7 fF against
   27.2 fF and outn 23.9 fF against 24.2 fF, the coupling 3.6 fF against 4.0 fF, for a taller cell.
3. outn over the p-channel rows in Metal5: 26.2 and 25.1 fF against 25.8 and 24.4 fF in Metal2, because of
   the via stacks on every outn strip.
4. outn in Metal3 and outp in Metal2 at the row's lower edge: outp 28.4 fF.
5. Gate lines at a 0.48 um pitch: the cell 3.4 um lower, the outputs unchanged.

Still open
----------

The ring nets carry 31 fF (38.0 fF on p4), against the 5 fF of cell output and 3 to 6 fF between stages that
the sizes assume. What remains follows the number of output strips and the length of the rows that hold
them. Cut as above on commit ade2860, the upper segment row puts 7 to 8 fF on each output, the lower segment
row and the load row 4 to 6 fF each, most of it to vdd through the rows' own vdd strips, each Metal4 column
3 fF and the pair band 4 fF (1.8 fF of it to the tail). The next stage's input wiring and the link add 8 to
9 fF to each ring net (14 to 15 fF on p4 and n4, whose links cross the core). Fewer load and diode units of a
wider unit (from 0.37 um towards 0.45 um) would shorten every p-channel row and remove strips, which the
drawing alone cannot do.
