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
