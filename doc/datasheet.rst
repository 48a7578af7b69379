tauringtrim datasheet
=====================

tauringtrim is a four-stage differential ring VCO on IHP SG13G2 for the clock multiplier of a 2.5 Gb/s
optical-link transceiver. It runs at 1.25 GHz on the regulated VCO domain of 1.14 to 1.26 V from -40 to 105 C
and is built from sg13_lv devices only. Each delay cell has symmetric loads, a diode-connected PMOS beside a PMOS
on the control node vcp, and a replica cell with a folded-cascode amplifier sets the tail bias so that the low
level of every cell equals vcp. The swing is then Vc = vdd - vcp, and the frequency follows the load current
at Vsg = Vc. A 5-bit code switches binary segments of load and tail in every cell and in the replica alike, and
the trim logic picks the code that places 1.25 GHz at Vc 0.80 V. Every unit of the trim, the 24 base units
included, is the same drawn unit with an n-channel diode switch. With vcp well below vdd/8, under the control
range, a floor holds the replica at a quarter of vdd, so that the ring also starts with vcp at 0 V. Close under
vdd/8 at the fast corners the floor does not take over, and the replica follows vcp.

Unless a line says otherwise, every figure below is from the clean-clone CI check of commit 68d7fec (``bash
.ci/run``, which ends in ``signoff run signoff/tauringtrim.toml``), called the full run here. Its benches run
the drawn core through the project's own extraction of its layout, with Vc referred to the macro's vdd pin. The mismatch bench runs the core's schematic
with the extracted wire loads, and the other blocks are schematics with estimated wire loads.

Ports
-----

=========  =========  ========================  ==============================================================
Port       Direction  Level                     Notes
=========  =========  ========================  ==============================================================
vdd        supply     1.14 to 1.26 V            regulated VCO domain
vss        supply     0 V                       substrate
vcp        input      vdd - Vc                  Vc from 0.70 V to vdd - 0.25 V in operation; from vdd - 0.70 V
                                                down to 0 V a running ring keeps running and its frequency
                                                never falls as Vc rises (vc_range); en rising with vcp held
                                                just below vdd/8 latched the ring at ff_cold and ff_hot, so
                                                raise en with vcp at 0 V or inside the control range; see
                                                Start from the top of vcp
ibias      input      10 uA into the macro      replica amplifier bias; held at vss in sleep, where the source
                                                may be off
en         input      vdig, 1.08 to 1.32 V      high runs the ring once the bias is ready; low stops it and
                                                keeps the bias loop settled, so en may rise again at any
                                                time after it falls (restart)
pwr_on     input      vdig                      low, or a vdig domain that is off, puts the macro to sleep
code[4:0]  input      vdig                      trim code, static while the ring runs
ck         output     vdd CMOS                  low while disabled
=========  =========  ========================  ==============================================================

Operating range
---------------

=====================  ======================================================================
Quantity               Range
=====================  ======================================================================
vdd                    1.14 to 1.26 V
Temperature            -40 to 105 C
vdig                   1.08 to 1.32 V
Vc                     0.70 V to vdd - 0.25 V
Corners                tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 105 C),
                       ff_cold (1.26 V, -40 C), ff_hot (1.26 V, 105 C); passives wcs at ss, bcs at ff
=====================  ======================================================================

Specification rows
------------------

The margin is the distance from the worst figure to the limit. A row marked unmet stands in the pending list of
the sign-off with its reason.

================  ===================  ======================  ==========  =====================  ==============
Row               Limit                Figure (worst corner)   Margin      Source                 Status
================  ===================  ======================  ==========  =====================  ==============
centred           1.1875 to 1.3125     1.294 GHz (tt)          0.019 GHz   extracted, osc         met
                  GHz
startup           at most 20 ns        5.77 ns (ss_cold)       14.23 ns    extracted, startup     met
restart           at most 20 ns        5.32 ns (ss_cold)       14.68 ns    extracted, restart     met
trimmed           at most 3%           0.93% (ss_cold)         2.07%       extracted, trim        met
cover_low         at most 1.1 GHz      0.946 GHz (ff_hot)      0.154 GHz   extracted, trim        met
cover_high        at least 1.4 GHz     1.578 GHz (ss_hot)      0.178 GHz   extracted, trim        met
monotonic         at least 0%          1.28% (ff_hot)          1.28%       extracted, trim        met
trim_step         at most 4%           3.92% (ss_cold)         0.08%       extracted, trim        met
supply            at most 0.5          0.158 (ss_hot)          0.342       extracted, supply      met
mc_oscillate      every sample         60 of 60                            schematic, mc          met
mc_trim           at least 96.6%       30 of 30 at -40 C and   3.4%        schematic, mc          met
                                       at 105 C
power             at most 4.4 mW       3.583 mW (tt)           0.817 mW    extracted, trim        met
replica_track     at most 20 mV        10.67 mV (ff_hot)       9.33 mV     extracted, replica     met
loop_stability    at least 60 deg      77.7 deg (ff_cold)      17.7 deg    extracted, loop        met
model             at most 3%           0.67% (ss_cold)         2.33%       model against          met
                                                                           extracted, model
logic_bench       0 failures           0 of 16 cases           0           model, logic           met
logic_reset       0 unknown            0                       0           RTL in Icarus, logic   met
flow_setup        at least 0 ns        1.450 ns (slow)         1.450 ns    routed, flow           met
flow_hold         at least 0 ns        0.097 ns (fast)         0.097 ns    routed, flow           met
flow_route        0 violations         0                       0           routed, flow           met
jitter (stretch)  1.5 ps, estimate     0.463 ps (ss_hot)       1.037 ps    extracted, jitter      met
trim_step         3%                   3.92% (ss_cold)         -0.92%      extracted, trim        unmet
(stretch)
powerup_en        at most 20 ns        7.17 ns (ss_cold)       12.83 ns    power-up, powerup      met
powerup_tied      at most 1 us         179 ns (ss_cold)        821 ns      power-up, powerup      met
sleep_current     at most 30 uA;       26.3 uA (ff_hot);       3.7 uA;     sleep                  met
                  1 uA at tt           0.269 uA (tt)           0.73 uA
sleep_vcp_leak    at most 50 nA;       4.74 nA (ff_hot);       45 nA;      sleep                  met
                  1 nA at tt           0.034 nA (tt)           0.97 nA
wake_bias         at most 1 us         174 ns (ss_cold)        826 ns      wake                   met
wake_en_low       at most 20 ns        8.19 ns (ss_cold)       11.81 ns    wake                   met
wake_en_high      at most 1 us         318 ns (ss_cold)        682 ns      wake                   met
top_start         Vc at most 0.70 V    not at full swing       -           topstart               unmet
                                       (tt, ss, ff_cold)
================  ===================  ======================  ==========  =====================  ==============

The jitter figure is an estimate from .noise of one loaded cell held at its crossing, because ngspice has no
periodic noise analysis and its devices are silent in a transient run.

The project's own rows in the full run: vc_range is met at every corner, ck's duty cycle is 0.503 at tt, code 31
runs at least at 1.2985 GHz (ss_hot) and code 0 at most at 1.1692 GHz (ff_cold), start-up takes at most 6.34 ns
with vcp held at 0 V and 1.58 ns with vcp at 0.25 V (ss_cold), and the osc bench's gear run at 10 ps, which every
other frequency bench uses, reads 0.27% below its trapezoidal run at 5 ps (integration, at most 0.5%). The restart
row raises en at 1 ns, lowers it at 9 ns, raises it again 2 ns later, lowers it after 13 ns and raises it again
10 ns later, and takes the later of the two full-swing times. The row segment_weights is unmet: the trim bench's
32 codes, fitted with one weight per segment, give each segment its unit count within 3.6% at ss_cold but within
11.7% at ff_hot (failure note Diode switches that let go at the low level).

Trim
----

================  ==========  ==========  =====  ============  ============  ============  ==========
Corner            Code 0      Code 31     Code   Trimmed       Vc 0.70 V     vdd - 0.25 V  Power
================  ==========  ==========  =====  ============  ============  ============  ==========
tt                0.830 GHz   1.682 GHz   14     1.2407 GHz    0.855 GHz     1.835 GHz     3.583 mW
ss_cold           0.642 GHz   1.347 GHz   27     1.2616 GHz    0.759 GHz     1.709 GHz     3.470 mW
ss_hot            0.642 GHz   1.299 GHz   29     1.2592 GHz    0.886 GHz     1.578 GHz     3.606 mW
ff_cold           1.169 GHz   2.341 GHz   2      1.2546 GHz    0.879 GHz     2.088 GHz     3.737 mW
ff_hot            1.126 GHz   2.178 GHz   3      1.2393 GHz    0.946 GHz     1.877 GHz     3.732 mW
================  ==========  ==========  =====  ============  ============  ============  ==========

The code is the one the trim logic's rule picks from the transistor runs at Vc 0.80 V: the largest code whose
count over 320 ns is at most 400, then the nearer of it and the next. Power is at the trimmed code and Vc 0.80
V. The largest step is the first unit's, from code 1 to 2 at every corner, and the steps fall smoothly with the
code. Code 31 at ff_cold runs at 2.341 GHz, so ring/32 stays under the 80 MHz of the design budget.

The curves of this datasheet are written by ``make plots`` from the full run and ``make response``.

.. image:: datasheet_f_code.png

.. image:: datasheet_f_vc.png

Model
-----

The model (``tauringtrim/model.py``) gives the frequency against Vc and code as the delay of a symmetric-load
cell reads, current over node capacitance and swing:

    f = scale N / (1 + r(Vc) N) I(Vc) / Vc,  r(Vc) = r (Vc / 0.80 V)^m,
    I(Vc) = (2 n Ut ln(1 + exp((Vc - Vt) / (2 n Ut))))^2 / n

N = 24 + code is the count of conducting units. I is the EKV interpolation of a load unit's current, which holds
through moderate inversion (at ss_cold and Vc 0.70 V the load has about 0.19 V of overdrive). Each unit adds its
own diode gate to the output node, a share r of the fixed node capacitance, and that share grows with Vc as the
load goes deeper into inversion (failure note Model with a fixed self-loading term). The model bench fits the
five parameters at each corner to six ring runs at codes 4 and 27 and Vc 0.65, 0.75 and 0.85 V, and compares
the model with nine other runs at Vc 0.70, 0.80 and 0.85 V and codes 0, 16 and 31. The fitted points were
chosen on a grid of runs that holds the compared points too, so the comparison is not blind to the choice of
points.

=========  ===========  ========  =====  =======  ======  ===============  ===========
Corner     scale        Vt        n      r        m       KVCO at code 16  Worst error
=========  ===========  ========  =====  =======  ======  ===============  ===========
tt         0.4402 GHz   0.405 V   2.27   0.0048   1.84    4.17 GHz/V       0.41%
ss_cold    0.4156 GHz   0.469 V   1.97   0.0036   2.65    4.35 GHz/V       0.67%
ss_hot     0.3012 GHz   0.411 V   1.96   0.0050   2.23    3.12 GHz/V       0.40%
ff_cold    0.5729 GHz   0.366 V   2.46   0.0053   1.35    5.43 GHz/V       0.25%
ff_hot     0.4033 GHz   0.311 V   2.26   0.0069   1.24    3.97 GHz/V       0.35%
=========  ===========  ========  =====  =======  ======  ===============  ===========

KVCO is the model's slope at Vc 0.80 V. The fitted n lies above a device's subthreshold slope because the same
term also follows the loss of mobility at high overdrive. The largest errors, 0.25 to 0.67%, sit at code 0 (Vc
0.70 V at ss_cold, 0.85 V at ff_hot) and at code 16 at the other corners. The model counts every segment at its
unit count, and the segments' fitted weights depart from it by up to 11.7% at ff_hot, which moves code 0 and
code 16 little. The committed parameter file (``tauringtrim/model_parameters.json``) holds fits of the same bench
on the circuit of commit 68d7fec, written by ``python3 -m tauringtrim.make_parameters``, and equal to the full
run's.

.. image:: datasheet_kvco.png

Response from Vc to frequency
-----------------------------

The loads' gates (vcp_int) follow the vcp pin with a lag tau_in through the switch that parts them from the pin
in sleep. While they move, the tail current is still the one the old vbn sets, so a part of the frequency change
follows vcp_int at once. The rest follows as the replica loop moves vbn. A PLL around the macro sees

    H(s) = KVCO (1 + s/wz) / ((1 + s/wp) (1 + s tau_in)),  wz = wp KVCO / K_direct

with wp the closed-loop pole of the replica loop with the ring running and K_direct the slope with vbn held.
``make response`` finds them at tt, code 16, Vc 0.80 V. wp comes from a 2 mV step of a series source at the
loop's break, read from the return of vbn from 5 ns after the step on, K_direct from two runs with vbn held by a
source, and tau_in from the settling of vcp_int in the step run. They are compared with one run of a 10 mV step
of vcp on transistors (70 ns, with the fixture's 2 kOhm shorted so that the pin follows the step within 11 ps,
because the fixture's own 4.9 ns lag lies near the loop's time constant, and with vcp referred to the vdd pin's
drop at the operating point). The fit of the step run leaves all four
terms free.

====================================  ==============  ==============  ==========
Quantity                              Step run        Prediction      Agreement
====================================  ==============  ==============  ==========
final step                            41.26 MHz       41.71 MHz       -1.1%
                                                      (KVCO, model)
immediate step                        31.91 MHz       31.05 MHz       +2.8%
                                                      (K_direct)
time constant                         6.393 ns        6.161 ns        +3.8%
                                                      (1/wp)
input lag                             0.822 ns        0.755 ns        +8.9%
                                                      (vcp_int)
====================================  ==============  ==============  ==========

At tt wp/2pi is 25.83 MHz, wz/2pi 34.70 MHz and 1/(2pi tau_in) 211 MHz, and K_direct is 3.105 GHz/V, 74% of KVCO.
These are the figures a PLL's design should take. The loop bench's ac analysis linearises the loop about the ring
stopped at its operating point, where the ring's side of vbn carries 6.3 pF against 4.9 pF over a running
ring's cycle (on commit c148cda). There the loop reaches unity gain at 17.88 MHz and T/(1 + T) falls by 3 dB at
20.94 MHz, which reads as a time constant of 7.60 ns, 23% longer than the running loop's (failure note Response
time constant taken from the stopped ring). Those figures judge the loop's stability and do not give the response. Over the
corners the loop bench gives unity gain between 2.58 MHz (ff_hot, code 31, Vc = vdd - 0.25 V) and 30.18 MHz
(ff_cold, code 0, Vc = vdd - 0.25 V) in the full run, with the ring stopped. The running loop was measured at tt
only. The other figures of this section are from ``make response`` on commit 2ddd098.

.. image:: datasheet_response.png

Standby and enable
------------------

``make standby`` runs the standby bench at every corner: en is held low from a settled state and rises at 2 ns.
The current is the supply current with en low, and the droop is the largest fall of vbn in the 8 ns after en
rises, in percent of its level before.

========  ==========================  ===============  ==================================
Corner    Standby, code 16, Vc 0.80   Droop, code 16   Code 31, Vc = vdd - 0.25 V:
                                                       standby, droop
========  ==========================  ===============  ==================================
tt        0.852 mA                    0.59%            1.731 mA, 2.10%
ss_cold   0.664 mA                    0.45%            1.216 mA, 3.29%
ss_hot    0.650 mA                    0.54%            1.105 mA, 1.04%
ff_cold   1.192 mA                    0.65%            2.786 mA, 3.62%
ff_hot    1.130 mA                    0.87%            2.385 mA, 2.36%
========  ==========================  ===============  ==================================

The standby current is mostly the replica cell, which carries one ring cell's current at every code and Vc. The
droop stays inside the design budget of 5% at every corner, with 3.62% at ff_cold at the top of the Vc range as the
largest. The balance capacitors sit on the switched tail nets and give their charge to vbn only when en rises,
so a fall of en leaves vbn where it was and an enable soon after finds it settled (restart row). They are sized
for the fast corners, so at most operating points vbn rises after en instead, by up to 15.9% of its level
before (ff_hot, code 0, Vc 0.70 V). At code 16 and Vc 0.80 V it stays within 1% of its level 40 to 45 ns after en
from 25.7 ns after en at ff_hot and from 24.4 ns at ss_hot (45 ns runs of the standby deck, not kept), and the ring
runs fast until then (failure note Ring late after a short en low). The table is ``make standby`` on commit
68d7fec. No row of the sign-off uses it.

Power-up, sleep and wake
------------------------

pwr_on low puts the macro to sleep: the ring, the replica amplifier and its bias mirror, the floor, the kick,
the trim gates and the output buffer are off, ck is low, the ibias pin is held at vss and the vcp pin is cut
from the loads' gates. A vdig domain that is off reads as pwr_on low. After pwr_on rises, a copy of the bias
current charges 0.5 pF and raises ready 250 to 320 ns later, and the ring's tails and its start-up kick follow
en_on, which is en and ready together. So en may rise at any time after pwr_on, and a wake with en already high
kicks the ring as an en edge does. The power-up order is therefore vdd, then the vdig domain and the bias source
with pwr_on, then en. A trim search must start only after the wake, once the ring runs, since the counts of a
search begun before en_on rises would read a stopped ring.

The floor's taps come from a ladder of high-resistance poly (100, 100 and 600 kOhm, 1.5 uA) and a capacitive
divider in the same ratios, which sets them as soon as the ladder's top rises at power-up or at a wake. The
floor therefore holds the replica at a quarter of vdd from the first nanoseconds with vcp at 0 V.

The figures below are from the full run, at code 31. Power-up ramps vdd, the vdig domain and the bias source from
0 V over 200 ns from zero state; en rises 200 ns after the ramp, or follows the vdig domain (tied), or the macro
is held asleep through the ramp, woken 200 ns after it and enabled 1 us later. Wake starts from the long-sleep
operating point; the bias settles when vbn stays within 1% of its awake operating point.

========  ===========  ===========  =========  =========  =========  =========  =========
Corner    Power-up,    Power-up,    Sleep      vcp pin    Wake:      Wake: en   Wake: en
          from en      en tied      current    asleep     bias       later      high
========  ===========  ===========  =========  =========  =========  =========  =========
tt        1.42 ns      147 ns       0.269 uA   0.034 nA   144 ns     1.42 ns    277 ns
ss_cold   7.17 ns      179 ns       0.003 uA   0.001 nA   174 ns     8.19 ns    318 ns
ss_hot    1.78 ns      171 ns       1.44 uA    0.072 nA   153 ns     1.79 ns    309 ns
ff_cold   1.20 ns      119 ns       0.087 uA   0.007 nA   146 ns     1.21 ns    240 ns
ff_hot    1.06 ns      122 ns       26.3 uA    4.74 nA    160 ns     1.06 ns    246 ns
========  ===========  ===========  =========  =========  =========  =========  =========

Power-up with en tied counts from the supply reaching 1.14 V. The limits are 20 ns from en, 1 us from the supply
or the wake, 1 uA and 1 nA asleep at tt and 30 uA and 50 nA at every corner. The sleep current is the vdd and
ibias pin currents together, worst over en low and high, codes 0 and 31 and vcp at 0 V and vdd - 0.70 V. At
ff_hot it is mostly the off ring tails' leakage. The ibias pin stays within 0.11 uV of vss asleep, ck within
6 uV of vss, and no figure moves by more than 0.11% of the typical limits when the node shunt rises from 1 to
100 TOhm.

Start from the top of vcp
~~~~~~~~~~~~~~~~~~~~~~~~~

With en high and the ring quiet at vcp = vdd - 0.05 V, vcp falling at 10 mV/ns brings the ring to full swing
by Vc 0.678 V at ff_hot, code 31, but not by Vc 0.70 V at the other corners (row top_start, pending): near vdd
the replica cannot reach vcp, the amplifier holds vbn at its lowest level, and the loop lags once vcp comes into
range (failure note Ring late from the top of vcp). A PLL should start its loop filter at or below vdd - 0.70 V,
or hold en low until vcp is there.

Trim logic
----------

``rtl/trim_ctrl.sv`` runs on the 200 MHz reference. A rising start begins a search: each code is held for 64
cycles to settle and then counted for 2048 cycles, which is 400 counts of ring/32 at 1.25 GHz. The search sets
the code from its top bit, keeping a bit while the count is at most 400, and then takes the nearer to 400 of the
chosen code and the next one up, whose count the search already holds. A search that clears every bit counts
code 0 once more. ring/32 passes a two-flop synchroniser into the reference domain, the counter saturates at
1023, and the code is 0 from reset.

=========  =========  ==============================================================================
Port       Direction  Function
=========  =========  ==============================================================================
clk        in         200 MHz reference
rst_n      in         asynchronous reset, released through a two-flop synchroniser
start      in         a rising edge begins a search
ring_div   in         ring/32 from the divider, asynchronous to clk
code[4:0]  out        trim code for the macro's pins
done       out        search finished
fail       out        no ring_div edge in a window, or the count at the chosen code more than 12 counts
                      (3%) from 400
=========  =========  ==============================================================================

The cocotb bench around the model runs 16 cases in Icarus: each corner's model at Vc 0.80 V, the same model
scaled so that 1.25 GHz lies 10% beyond code 0 and beyond code 31, and a stopped ring. In the full run every case
landed on the best code or on the expected end with the expected fail flag (tt 14, ss_cold 27, ss_hot 29, ff_cold
2, ff_hot 3). The Icarus reset test found no unknown output, over reset with the clock stopped
and running, with ring_div idle and toggling, and a reset in the middle of a search.

``make pinned-code`` applies the code the logic picks from the model to the macro's pins in the osc bench. On
commit 68d7fec it gave 1.2653 GHz at ss_cold with code 27 (+1.22%) and 1.2424 GHz at ff_hot with code 3
(-0.61%), both on the extracted core with trapezoidal integration at 5 ps, the same codes as the transistor trim
picks in the full run.

The kit's OpenROAD flow (``flow/``) routes the logic at 200 MHz with no violation. With a 5% derate the worst
setup slack is 1.450 ns at the slow corner and the worst hold slack 0.097 ns at the fast corner, with no slew,
capacitance or fanout violation.

Layout
------

The ring and replica core is drawn by ``layout/ring_core.tcl`` in 15523 um2 (bounding box), clean in the kit's
DRC and matched in LVS (document Layout of the ring core).

.. image:: ring_core_layout.png
