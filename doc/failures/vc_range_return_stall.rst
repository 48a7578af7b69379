Ring stalling as vcp returns to the bottom of the Vc range
==========================================================

In the ``vc_range`` bench at tt and ff_cold, code 31, the ring ran down to vcp of 0 V and back, then stopped on
the last ramp, as vcp returned to vdd - 0.70 V. Code 0 passed at every corner, and code 31 passed at ss_cold and
ss_hot. The bench then ramped vcp at about 8 mV/ns through three levels each way.

Cause
-----

With vcp at 0 V the limiter holds vbn near five sevenths of vdd, and on the way back vbn falls at only about
5 mV/ns. While vbn is high the tails pull the low output well under vcp, the 13.5 um by 0.3 um pair then
sat deep in triode, and the differential amplitude was seen to fall to zero within a few nanoseconds near the
end of the ramp. The same weak pair lost the replica loop at fast and hot (see the note on that failure).

Fix
---

The stronger stack of that note (pair 16 um by 0.25 um, tail unit 1.75 um) mended this too. With it, the earlier
form of the bench passed at tt and ff_cold. A form with ramps of 10 mV/ns through two levels each way passed
at tt and at ff, -40 C with wcs passives, where the old cell also stalled. The present form ramps at
20 mV/ns, twice that, and holds each level for 10 ns; it passes at every corner. The
slower fall of vbn still shows as a frequency that settles for more than 20 ns after the ramp back to
vdd - 0.70 V, which the bench's monotonic check tolerates because the ring keeps running.

The runs are ``signoff sim signoff/tauringtrim.toml vc_range`` at each corner, and
``signoff sim signoff/crossings/tauringtrim.toml vc_range --corner ff_wcs`` with the 10 mV/ns form.

On the redrawn cell
-------------------

In the full run of commit 901a38a on the extracted core the sweep stopped the ring at tt, ss_cold and ss_hot.
Transients of the sweep that also saved vbn and the replica's low level, run at ss_hot and ss_cold outside
the project's benches on intermediate forms of the amplifier, show two separate stops at code 31:

- On the way down, vbn rose at only about 3.3 mV/ns while vcp fell at 20 mV/ns, so the loads outgrew the
  tails and the ring died as vcp neared 0 V, with vbn still near 0.53 V. At vcp 0 V a running ring needs vbn
  of about 0.6 to 0.7 V at ss_hot and ss_cold (failure note Common-mode latch at start-up with vcp at 0 V).
- On the way back, vbn stood high while vcp returned to vdd - 0.70 V, and the ring died at about 92 ns
  at ss_cold, the stall of this note.

A copy of the same sweep with the circuit of commit 97349e0 (the fixed limiter) stopped code 31 at vcp 0 V at
ss_cold as well.

Fix
---

Not fixed. Without the fixed limiter, vbn at vcp 0 V goes to the amplifier's ceiling. ``signoff sim`` of
``vc_range`` on commit 67639e0 meets the sweep at ff_hot, and the ring stops with vcp near 0 V at tt (no crossing
after 51 ns), at ss_hot (code 31) and at ff_cold (a gap of 2.4 ns after 58 ns); ss_cold was not run on that
commit, and there the same amplifier with an inactive slew boost stopped code 31 at vcp 0 V too. A hold of vbn at 3/5 of vdd while
the replica cannot reach vcp, with a pull-down while the replica sits far below vcp, kept the ring running
through the sweep at both slow corners, but was dropped because the replica and loop benches could not find
an operating point with it at ss_cold (failure note Common-mode latch at start-up with vcp at 0 V). At ss_cold
the sweep also fails in its first hold at code 0 whatever the amplifier: the ring runs there at about 0.37 GHz,
and the post finds one whole period in the span it reads, the same message as in the copy of commit 97349e0.

The tail unit of 3 um (was 2 um) mended the stall. The wider tails stay saturated at a lower vbn, so the same
amplifier without a limiter keeps the ring running through the whole sweep. ``signoff sim`` of ``vc_range`` met
the row at tt and ss_hot on a copy of commit 589fba1 with that change alone, and at ss_cold and ff_cold with the
balance capacitors scaled to the wider tails as well (the circuit of commit 330f0ff). The full run of that
commit gives the figures at every corner.
