tauringtrim datasheet
=====================

tauringtrim is a four-stage differential ring VCO on IHP SG13G2 for the clock multiplier of a 2.5 Gb/s
optical-link transceiver. It runs at 1.25 GHz on the regulated VCO domain of 1.14 to 1.26 V from -40 to 105 C
and is built from sg13_lv devices only. Each delay cell has symmetric loads, a diode-connected PMOS beside a PMOS
on the control node vcp, and a replica cell with a folded-cascode amplifier sets the tail bias so that the low
level of every cell equals vcp. The swing is then Vc = vdd - vcp, and the frequency follows the load current
at Vsg = Vc. A 5-bit code switches binary segments of load and tail in every cell and in the replica alike, and
the trim logic picks the code that places 1.25 GHz at Vc 0.80 V.

Unless a line says otherwise, every figure below is from the clean-clone CI check of commit 11ae853 (``bash
.ci/run``, which ends in ``signoff run signoff/tauringtrim.toml``), called the full run here. Its benches run
the drawn core through the project's own extraction of its layout. The mismatch bench runs the core's schematic
with the extracted wire loads, and the other blocks are schematics with estimated wire loads.

Ports
-----

=========  =========  ========================  ==============================================================
Port       Direction  Level                     Notes
=========  =========  ========================  ==============================================================
vdd        supply     1.14 to 1.26 V            regulated VCO domain
vss        supply     0 V                       substrate
vcp        input      vdd - Vc                  Vc from 0.70 V to vdd - 0.25 V in operation; from 0 V to vdd
                                                the ring keeps running and its frequency never falls as Vc
                                                rises
ibias      input      10 uA into the macro      replica amplifier bias
en         input      vdig, 1.08 to 1.32 V      high runs the ring; low stops it and keeps the bias loop
                                                settled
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
centred           1.1875 to 1.3125     1.432 GHz (tt)          -0.120 GHz  extracted, osc         unmet
                  GHz
startup           at most 20 ns        4.24 ns (ss_cold),      no figure   extracted, startup     unmet (no
                                       post log                                                   figure)
trimmed           at most 3%           2.04% (ff_cold)         0.96%       extracted, trim        met
cover_low         at most 1.1 GHz      0.909 GHz (ff_hot)      0.191 GHz   extracted, trim        met
cover_high        at least 1.4 GHz     1.590 GHz (ss_hot)      0.190 GHz   extracted, trim        met
monotonic         at least 0%          0.83% (ff_hot)          0.83%       extracted, trim        met
trim_step         at most 4%           5.27% (ff_cold)         -1.27%      extracted, trim        unmet
supply            at most 0.5          0.414 (ss_hot)          0.086       extracted, supply      met
mc_oscillate      every sample         60 of 60                            schematic, mc          met
mc_trim           at least 96.6%       30 of 30 at -40 C and   3.4%        schematic, mc          met
                                       at 105 C
power             at most 4.4 mW       3.512 mW (tt)           0.888 mW    extracted, trim        met
replica_track     at most 20 mV        8.96 mV (ff_hot)        11.0 mV     extracted, replica     met
loop_stability    at least 60 deg      79.5 deg (ff_cold)      19.5 deg    extracted, loop        met
model             at most 3%           1.92% (ff_cold)         1.08%       model against          met
                                                                           extracted, model
logic_bench       0 failures           0 of 16 cases           0           model, logic           met
logic_reset       0 unknown            0 in 24242 samples      0           RTL in Icarus, logic   met
flow_setup        at least 0 ns        1.450 ns (slow)         1.450 ns    routed, flow           met
flow_hold         at least 0 ns        0.097 ns (fast)         0.097 ns    routed, flow           met
flow_route        0 violations         0                       0           routed, flow           met
jitter (stretch)  1.5 ps, estimate     0.406 ps (ss_hot)       1.094 ps    extracted, jitter      met
trim_step         3%                   5.27% (ff_cold)         -2.27%      extracted, trim        unmet
(stretch)
================  ===================  ======================  ==========  =====================  ==============

The startup row has no figure in the sign-off because the bench's post prints nothing while its cases with vcp
held at 0 V latch (row startup_vcp0, unmet at every corner). Every case at Vc 0.70 V started within 2.19 to
4.24 ns (ss_cold) and every case with vcp at 0.25 V within 1.13 to 6.05 ns (ss_cold), read from the post logs of
the full run. The jitter figure is an estimate from .noise of one loaded cell held at its
crossing, because ngspice has no periodic noise analysis and its devices are silent in a transient run.

The project's own rows in the full run are met as well: vc_range at every corner, ck's duty cycle 0.504 at tt,
code 31 at least 1.2915 GHz (ss_cold) and code 0 at most 1.2345 GHz (ff_hot).

Trim
----

================  ==========  ==========  =====  ============  ============  ============  ==========
Corner            Code 0      Code 31     Code   Trimmed       Vc 0.70 V     vdd - 0.25 V  Power
================  ==========  ==========  =====  ============  ============  ============  ==========
tt                0.861 GHz   1.800 GHz   11     1.2503 GHz    0.822 GHz     1.907 GHz     3.512 mW
ss_cold           0.627 GHz   1.292 GHz   28     1.2458 GHz    0.700 GHz     1.727 GHz     3.751 mW
ss_hot            0.688 GHz   1.415 GHz   22     1.2518 GHz    0.847 GHz     1.590 GHz     3.575 mW
ff_cold           1.167 GHz   2.445 GHz   2      1.2755 GHz    0.848 GHz     2.246 GHz     3.544 mW
ff_hot            1.235 GHz   2.594 GHz   0      1.2345 GHz    0.909 GHz     1.973 GHz     3.298 mW
================  ==========  ==========  =====  ============  ============  ============  ==========

The code is the one the trim logic's rule picks from the transistor runs at Vc 0.80 V: the largest code whose
count over 320 ns is at most 400, then the nearer of it and the next. Power is at the trimmed code and Vc 0.80
V. Code 31 at ff_hot runs at 2.594 GHz, so ring/32 runs at 81 MHz there, above the 80 MHz of the design budget. Each level of
ring/32 then lasts 6.2 ns, still longer than the 5 ns reference period, so the logic's synchroniser sees every
edge.

The curves of this datasheet are written by ``make plots`` from the full run and ``make response``.

.. image:: datasheet_f_code.png

.. image:: datasheet_f_vc.png

Model
-----

The model (``tauringtrim/model.py``) gives the frequency against Vc and code as the delay of a symmetric-load
cell reads, current over node capacitance and swing:

    f = scale N / (1 + r(Vc) N) I(Vc) / Vc,  r(Vc) = r (Vc / 0.80 V)^m,
    I(Vc) = (2 n Ut ln(1 + exp((Vc - Vt) / (2 n Ut))))^2 / n

N = 16 + code is the count of conducting units. I is the EKV interpolation of a load unit's current, which holds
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
tt         0.8970 GHz   0.446 V   2.19   0.0154   1.31    5.03 GHz/V       1.88%
ss_cold    0.8906 GHz   0.507 V   1.97   0.0172   1.56    4.75 GHz/V       1.84%
ss_hot     0.5953 GHz   0.447 V   1.76   0.0170   1.72    3.73 GHz/V       1.57%
ff_cold    1.1979 GHz   0.415 V   2.52   0.0149   1.01    6.54 GHz/V       1.92%
ff_hot     0.5945 GHz   0.322 V   1.82   0.0150   0.41    5.46 GHz/V       1.70%
=========  ===========  ========  =====  =======  ======  ===============  ===========

KVCO is the model's slope at Vc 0.80 V. The fitted n lies above a device's subthreshold slope because the same
term also follows the loss of mobility at high overdrive. The largest errors, 1.3 to 1.9% with the model under
the transistors, sit at code 0 at every corner and at code 16 with Vc 0.70 V at tt and ff_cold. The model counts
every segment at its unit count, while a fit of the trim bench's 32 codes at each corner weighs the segments at
0.76 to 0.98 of a base unit, and one self-loading term cannot follow that. The committed
parameter file (``tauringtrim/model_parameters.json``) holds the same fits, written by ``python3 -m
tauringtrim.make_parameters``.

.. image:: datasheet_kvco.png

Response from Vc to frequency
-----------------------------

When vcp moves, the loads' gates move at once while the tail current is still the one the old vbn sets, so a
part of the frequency change is immediate. The rest follows as the replica loop moves vbn. A PLL around the
macro sees

    H(s) = KVCO (1 + s/wz) / (1 + s/wp),  wz = wp KVCO / K_direct

with wp the closed-loop pole of the replica loop (the -3 dB point of T/(1 + T)) and K_direct the slope with vbn
held. ``make response`` finds both at tt, code 16, Vc 0.80 V, and compares them with one run of a 10 mV step of
vcp on transistors (73 ns, with the fixture's 2 kOhm shorted so that vcp follows the step within 2.3 ps, because
the fixture's own 4.9 ns lag lies near the loop's time constant).

====================================  ==============  ==============  ==========
Quantity                              Step run        Prediction      Agreement
====================================  ==============  ==============  ==========
final step                            49.15 MHz       50.25 MHz       -2.20%
                                                      (KVCO, model)
immediate step                        37.51 MHz       36.66 MHz       +2.33%
                                                      (K_direct)
time constant                         6.566 ns        6.537 ns        +0.44%
                                                      (1/wp)
====================================  ==============  ==============  ==========

The loop's gain at tt there is 52.3 dB at low frequency with unity gain at 24.6 MHz, wp/2pi is 24.35 MHz and
wz/2pi 33.38 MHz, and K_direct is 3.666 GHz/V, 73% of KVCO. Over the corners the loop bench gives unity gain
between 1.06 MHz (ff_hot, code 31, Vc = vdd - 0.25 V) and 30.9 MHz (ff_cold, code 0, Vc 0.70 V) in the full run,
so the pole moves by a factor of about 30 with the operating point. The figures of this section are from ``make
response`` on commit 77a0fc3.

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
tt        0.925 mA                    0.57%            2.067 mA, 4.41%
ss_cold   0.698 mA                    1.22%            1.320 mA, 2.66%
ss_hot    0.720 mA                    0.54%            1.330 mA, 1.65%
ff_cold   1.271 mA                    1.51%            3.299 mA, 8.99%
ff_hot    1.259 mA                    0.71%            2.942 mA, 12.68%
========  ==========================  ===============  ==================================

The standby current is mostly the replica cell, which carries one ring cell's current at every code and Vc. The
design budget of 5% for the droop is missed at the fast corners at the top of the Vc range (failure note vbn droop
at enable at the top of the Vc range), where start-up is still met. These figures are from ``make standby`` on
commit 77a0fc3. No row of the sign-off uses them.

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
landed on the best code or on the expected end with the expected fail flag (tt 11, ss_cold 29, ss_hot 22, ff_cold
2, ff_hot 1). The Icarus reset test found no unknown output in 24242 samples, over reset with the clock stopped
and running, with ring_div idle and toggling, and a reset in the middle of a search.

``make pinned-code`` applies the code the logic picks from the model to the macro's pins in the osc bench. On
commit 77a0fc3 it gave 1.2588 GHz at ss_cold with code 29 (+0.71%) and 1.2857 GHz at ff_hot with code 1 (+2.86%),
both on the extracted core. The transistor trim picks code 28 (1.2458 GHz) and code 0 (1.2345 GHz) there, so the
logic lands within one code of the transistors' pick. At ff_hot the model runs 1.4% under the transistors at
code 0, which moves its pick up by one code.

The kit's OpenROAD flow (``flow/``) routes the logic at 200 MHz with no violation. With a 5% derate the worst
setup slack is 1.450 ns at the slow corner and the worst hold slack 0.097 ns at the fast corner, with no slew,
capacitance or fanout violation.

Layout
------

The ring and replica core is drawn by ``layout/ring_core.tcl`` in 11536 um2 (bounding box), clean in the kit's
DRC and matched in LVS (document Layout of the ring core).

.. image:: ring_core_layout.png
