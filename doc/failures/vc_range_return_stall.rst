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
