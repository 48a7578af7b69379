Response time constant taken from the stopped ring
==================================================

``make response`` on commit 4718c8b fitted a time constant of 6.422 ns to the 10 mV step of vcp at tt, code 16,
Vc 0.80 V, against 7.546 ns from the -3 dB point of T/(1 + T) in the loop bench's ac analysis (-14.9%). On commit
d45f37f, which added the sleep pin, the same bench gave 4.043 ns against 7.428 ns (-45.6%) and an immediate step
23.3% under K_direct.

Cause
-----

The loop bench's ac analysis linearises the replica loop about the DC operating point, where the ring is stopped
with every stage balanced. Over a running ring's cycle the ring's side of vbn (the tails, their switches and
the balance capacitors) carries 4.88 pF against 6.32 pF at that point, while the amplifier's side carries 4.73 pF
and the amplifier's current for a move of vbn through the replica stays at 1.32 mS. The loop with the ring
running is therefore about 20% faster than the ac analysis says. Which devices on the ring's side change their
charge was not separated.

The sleep switch that commit d45f37f placed between the vcp pin and vcp_int adds a second term. Every path from
the pin (the ring's loads, the replica's load and the amplifier's reference) now follows vcp_int, which settles
with about 0.75 ns and overshoots by 1.5%. The bench's fit took the step at the loads as immediate, so it read
both the immediate step and the time constant low.

The runs below separate the suspects. Every run is at tt, code 16 and Vc 0.80 V. Runs 1, 2 and 11 are ``make
response``; the others are command benches run with ``signoff sim`` from a configuration outside the project,
which was not kept. CPU is that of ngspice.

====  ==========================================  ==============================================  =========
Run   What it separates                           Figure                                          CPU
====  ==========================================  ==============================================  =========
1     ``make response``, commit 4718c8b           fit 6.422 ns against 7.546 ns; in the same       119 s
                                                  record the frequency settles with 6.27 ns and
                                                  vbn with 6.23 ns from 5 ns after the step on
2     ``make response``, commit d45f37f with      fit 4.043 ns against 7.428 ns, immediate step    145 s
      the loop break of run 11                    24.20 MHz against 31.56 MHz
3     fixture's 2 kOhm and 2 pF on vcp (loop      T/(1 + T) down 3 dB at 21.52 MHz against         14 s
      bench with vcp held by 1 uF), d45f37f       21.43 MHz, a time constant 0.4% shorter
4     single-pole reading of T/(1 + T) (two       4718c8b: 21.07 and 148 MHz, 7.55 ns; d45f37f:    none
      poles fitted to the ac of runs 1 and 2)     21.67 and 120 MHz, 7.34 ns against 7.43 ns
5     vcp to vbn in ac with the loop closed,      one pole at 22.30 MHz (7.14 ns) and no zero;     5 s
      d45f37f                                     vcp_int behind the pin near 217 MHz
6     ring's response to vbn (vbn forced to an    frequency settles with 7.48 ns from 5 ns on;     77 s
      exponential of 7.428 ns from the edge,      the bench's fit reads 4.59 ns and an
      amplifier moved off), d45f37f               immediate step 16% low
7     step with vcp_int, ref and rlow recorded,   vcp_int settles with 0.75 ns, 1.5% overshoot;    87 s
      d45f37f                                     vbn settles with 6.02 ns
8     loop step with the ring running (series     6.00 ns at d45f37f (1 mV); 6.21 ns at 4718c8b    147 s
      source at the break stepped)                (2 mV, vcp held stiff)
9     the same with the ring stopped, d45f37f     without ``.ic`` the ring starts all the same;    183 s
                                                  with stage 4's outputs shorted vbn wanders by
                                                  0.4 mV from about 8 ns on; no time constant
10    loads on vbn (vbn held by a source, or      ring's side 6.32 pF (ac) and 4.88 pF running;    153 s
      both sides of the break held), d45f37f      amplifier's side 4.73 pF; 1.325 mS (ac) and
      and 4718c8b                                 1.318 mS running; 4718c8b 6.31 and 4.88 pF
11    ``make response`` with the fix, commit      see the table below                              216 s
      c148cda
====  ==========================================  ==============================================  =========

Runs 3 to 6 rule out the fixture, a second pole of the loop, a second zero on the way from vcp to vbn, and the
ring's own response to vbn. Run 1's tail fits leave at most 2.5% to the fit window. Run 8 gives the loop's time
constant with the ring running, and run 10 explains it. With the ac of the loop bench and the ring's side scaled
from 6.32 to 4.88 pF, T/(1 + T) closes with a time constant of 6.14 ns at d45f37f and 6.38 ns at 4718c8b,
against 6.00 and 6.21 ns from the loop steps. The ring in run 9 did not stay still, so the stopped loop was
checked in ac only.

Fix
---

``make response`` takes wp from a 2 mV step of a series source at the loop's break with the ring running,
fitted to the return of vbn from 5 ns after the step on, and prints the loop bench's ac figures beside it as
those of the stopped ring. The model's H(s) gains the pole of vcp_int, whose time constant the bench fits to
vcp_int over the whole periods of the 5 ns after the step, and the fit of the step run searches the input lag
with the other terms. The loop break used by the loop bench and by ``make response`` found the amplifier's
output by its place among the ports, which pwr_on moved, so neither ran on commit d45f37f. It now finds the
amplifier's vbn node by name. Run 11 gives:

==============  ==========  ==========  ==========
Quantity        Step run    Prediction  Agreement
==============  ==========  ==========  ==========
final step      42.18 MHz   42.05 MHz   +0.31%
immediate step  32.35 MHz   31.56 MHz   +2.5%
time constant   6.109 ns    5.997 ns    +1.9%
input lag       0.798 ns    0.753 ns    +6.0%
==============  ==========  ==========  ==========

The record lies 0.151 MHz rms from the model's response, against 0.799 MHz in run 2. The model's single input
pole does not carry the overshoot of vcp_int.

The loop bench's unity gain and phase margin, the latter a sign-off row, are still those of the stopped ring.
The running loop was measured at tt only, and its phase margin was not measured.
