Replica loop without gain at fast and hot
=========================================

With ff_hot added to the corners (ff, 1.26 V, 105 C), the ``replica`` bench read 53.7 mV of tracking error at
code 31 and Vc = vdd - 0.25 V, and the ``loop`` bench found no unity-gain crossing there (-17 dB at 1 kHz).

Cause
-----

The NMOS stack of the cell could not carry the code-31 current with its low level at 0.25 V. An operating point
of the macro at ff_hot, code 31, vcp = 0.25 V, with the vbn limiter switched off, put vbn at 1.18 V, the tail
node at 40 mV and the replica's low level at 0.287 V. The 13.5 um by 0.3 um pair dropped 0.25 V in triode, and
the tail, already deep in triode, could give no more. The limiter at five sevenths of vdd (0.90 V) then held vbn
at about 0.84 V, where its soft turn-on loaded the amplifier's output and took the rest of the loop gain.

Fix
---

The pair is 16 um by 0.25 um (the same gate area, 1.42 times the conductance) and the tail unit 1.75 um wide.
The same operating point now needs vbn of 0.68 to 0.71 V with the tail node at 68 mV, so vbn stays 0.19 V under
the limiter at ff_hot. Pair widths of 18 and 20 um at 0.3 um length mended the stack too, but added 13 to 20%
to the node capacitance, and the current to win it back would have cost about 0.5 mW. A 0.2 um pair made the
slow corners relatively slower (the tt to ss_cold ratio at code 16 rose from 1.28 to 1.33), which the trim
window cannot afford. The load units went from 0.26 to 0.25 um width to bring code 16 at tt back under the
centred row's 1.3125 GHz.

The sizing runs were operating points and ring transients made outside the project's benches; the figures of
the final cell are those of the ``replica``, ``loop`` and ``trim`` benches at each corner.

Recurrence on the redrawn cell
------------------------------

The redrawn cell (pair 12 um by 0.13 um, load unit 0.37 um, tail unit 2.0 um) brought the failure back: in the
full run of commit 901a38a on the extracted core, ``replica`` read 25.8 mV at ff_hot, code 31, and ``loop``
found no unity-gain crossing there (-9.1 dB at 1 kHz). A ``replica`` run at ff_hot of the same pair with the
0.3 um load unit and 20 base units, on the schematic core with 40 fF on each output in a copy of the tree
outside the project's history, read 10.2 mV, so the
wider load unit's code-31 current is what the stack cannot carry.

The stack can still carry it, but only with vbn above the fixed limiter. A ``dc`` sweep of vcp at ff_hot, code
31, with en low and the limiter's tail switched off, put vbn at 1.029 V and the replica's low level 6.2 mV above
vcp at vcp 0.25 V. With the limiter, vbn stopped at 0.786 V, 114 mV under its limit of 0.90 V, where the
limiter's pair already drew a few microamps from vbn. Its conductance there is far larger than the amplifier's
output conductance, and the replica's low level moves only a little with vbn, so the loop had no gain left.

The fixed limiter is removed (failure note Common-mode latch at start-up with vcp at 0 V). ``signoff sim
signoff/tauringtrim.toml replica --corner ff_hot`` then gives a tracking error of 5.7 mV, and the ``loop``
bench gives a unity-gain crossing at every point. The worst point is still weak: 5.5 dB of dc loop gain and a
crossing at 0.22 MHz at code 31 and Vc = vdd - 0.25 V, against the architecture's target of 20 MHz. That is
the stack deep in triode, a matter of the cell's sizes. The figures at every corner are in the characterisation
record.
