# tauringtrim

tauringtrim is a trimmed, replica-biased differential ring VCO hard macro on IHP SG13G2 for the clock
multiplier of a 2.5 Gb/s optical-link transceiver. It runs at 1.25 GHz on the regulated VCO domain of 1.14 to
1.26 V from -40 to 105 C, is built only from sg13_lv devices, and a 5-bit trim code places 1.25 GHz inside its
control range at every corner. Four delay cells with symmetric loads form the ring. A replica cell and a
folded-cascode amplifier set the tail bias so that the low level of every cell equals the control node vcp,
which makes the swing equal to Vc = vdd - vcp and the delay insensitive to the supply.
With vcp well below vdd/8, under the control range, the amplifier holds the replica at a quarter of vdd instead,
so that the ring also starts with vcp held at 0 V. Close under vdd/8 at the fast corners the floor does not take
over, and the replica follows vcp. pwr_on low puts the macro to sleep, and a vdig domain that is off keeps it asleep. The ring's tails and its
start-up kick follow an internal enable that rises once en is high and a timer has let the bias settle after a
wake.

```
  vcp --[sleep switch]--+ vcp_int ----------------+        code[4:0]  en  pwr_on   (vdig domain)
                        |                         |             |      |     |
                        v               vcp_floor v          +-------------------+
  +----------------+   vbn   +--------------------+  ready   |    pin_buffer     |
  |   trim_gates   |<--------|    replica_amp     |--------->| en_on = en.ready  |
  | vcp_k, tails   |         | folded cascode,    |          | awake, asleep     |
  +----------------+         | 4.7 pF on vbn,     |<-- ibias +-------------------+
         |                   | bias-ready timer   |    awake/asleep to every block
         v                   +--------------------+         | on/off, en_on/en_off, kick
         |                      ^ rlow                      |
  +--------------------------------------------------------------------+
  | ring_core: replica delay_cell (inp = vdd, inn = vcp_int)            |
  |            four delay_cells, stage 4 crossed into stage 1           |
  +--------------------------------------------------------------------+
         | p4/n4                        | p1/n1 .. p3/n3
         v                              v
  +---------------+              +-------------+
  | output_buffer |--> ck        | buffer_load | x3
  +---------------+              +-------------+
```

## Results

Every row below except the mismatch rows runs on the drawn core, through the project's own extraction of its
layout (see the document Layout of the ring core). The figures are from the clean-clone CI check of commit
68d7fec (`bash .ci/run`, whose `signoff run signoff/tauringtrim.toml` ended in SIGNOFF OPEN); the mismatch rows
run the core's schematic with the extracted wire loads of `spice/core_wires.spice`. Vc is referred to the
macro's vdd pin in every bench. The rows still missed stand in `signoff/pending` with their figures. The
datasheet (`doc/datasheet.rst`) gives every row with its margin.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| centred: code 16, Vc 0.80 V | 1.1875 to 1.3125 GHz | 1.294 GHz | tt | osc, extracted, trapezoidal at 5 ps |
| trimmed: error at the trimmed code | at most 3% | 0.37 to 0.93% (ss_cold) | all five | trim, extracted |
| cover_low: trimmed code at Vc 0.70 V | at most 1.1 GHz | 0.76 to 0.95 GHz | all five | trim, extracted |
| cover_high: trimmed code at vdd - 0.25 V | at least 1.4 GHz | 1.58 to 2.09 GHz | all five | trim, extracted |
| monotonic: least step | at least 0% | 1.28% (ff_hot) | all five | trim, extracted |
| trim_step: largest step | at most 4% | 3.53 to 3.92% (ss_cold) | all five | trim, extracted |
| supply: sensitivity | at most 0.5 | 0.158 (ss_hot) | all five | supply, extracted |
| startup: full swing after en, Vc 0.70 V | at most 20 ns | 1.06 to 5.77 ns (ss_cold) | all five | startup, extracted |
| startup_vcp0 | at most 20 ns | 1.09 to 6.34 ns (ss_cold) | all five | startup, extracted |
| startup_vcp025 | at most 20 ns | 0.91 to 1.58 ns (ss_cold) | all five | startup, extracted |
| restart: full swing after en low for 2 ns and for 10 ns after a run, code 16, Vc 0.80 V | at most 20 ns | 0.83 to 5.32 ns (ss_cold) | all five | restart, extracted |
| powerup_en: full swing after en from power-up, code 31 | at most 20 ns | 1.06 to 7.17 ns (ss_cold) | all five | powerup, extracted |
| powerup_tied: after the supply reaches 1.14 V, en tied | at most 1 us | 119 to 179 ns (ss_cold) | all five | powerup, extracted |
| sleep_current: vdd and ibias asleep | at most 30 uA; 1 uA at tt | 26.3 uA (ff_hot); 0.269 uA at tt | all five | sleep, extracted |
| sleep_vcp_leak: vcp pin asleep, either way | at most 50 nA; 1 nA at tt | 4.74 nA (ff_hot); 0.034 nA at tt | all five | sleep, extracted |
| wake_bias, wake_en_low, wake_en_high | 1 us, 20 ns, 1 us | 174 ns, 8.19 ns, 318 ns (ss_cold) | all five | wake, extracted |
| top_start: Vc at full swing as vcp falls from the top | at most 0.70 V | 0.678 V at ff_hot, unmet elsewhere | all five | topstart, extracted |
| power at the trimmed code | at most 4.4 mW | 3.583 mW | tt | trim, extracted |
| mc_oscillate | every sample | 60 of 60 | ss_cold at -40 and 105 C | mc, schematic |
| mc_trim | 96.6% within 3% | 30 of 30 at -40 C and at 105 C | ss_cold at -40 and 105 C | mc, schematic |
| replica_track | at most 20 mV | 0.37 to 10.67 mV (ff_hot) | all five | replica, extracted |
| loop_stability | at least 60 deg | 77.7 deg (ff_cold) | all five | loop, extracted |
| jitter (stretch), estimated from .noise | 1.5 ps | 0.218 to 0.463 ps | all five | jitter, extracted |
| trim_step_stretch | 3% | 3.92%, unmet | all five | trim, extracted |
| model against the transistors at Vc 0.70, 0.80, 0.85 V, codes 0, 16, 31 | at most 3% | 0.25 to 0.67% (ss_cold) | all five | model bench, model against extracted |
| logic_bench: cases more than one code from the best | 0 | 0 of 16 | every corner's model | logic, model |
| logic_reset: unknown outputs after reset | 0 | 0 | | logic, Icarus |
| flow_setup, flow_hold: slack at 200 MHz, 5% derate | at least 0 ns | 1.450 ns (slow), 0.097 ns (fast) | slow and fast | flow, routed |
| flow_route: violations after routing | 0 | 0 | | flow, routed |

Project rows in the same run: the osc bench's gear run at 10 ps reads 0.27% below its trapezoidal run at 5 ps
(integration, at most 0.5% either way); ck_duty 0.503 at tt (0.45 to 0.55); code 0 at most 1.169 GHz (ff_cold)
against 1.25 GHz; code 31 at least 1.2985 GHz (ss_hot) against 1.25 GHz; vc_range met at every corner; the
fitted weight of every trim segment within 3.58% (ss_cold) to 11.66% (ff_hot) of its unit count against 3%,
unmet and out of reach: on the schematic (trim runs on copies of commit 372c248), units identical device for
device still weigh 0.920 to 0.956 of a base unit, as the trim law is not exact over the codes (segment_weights,
failure note Diode switches that let go at the low level, section Weights against the base units). The spread
between segments, which the trim bench prints beside it (weight_spread_pct), is 2.80% (ss_hot) to 5.87%
(ff_hot). The planted faults (replica inputs swapped, code bits 3 and 4 swapped at the pins, code 0 left
uncounted by the logic, the floor's ladder left on in sleep) are each caught; the swapped bits move the model's
error to 20.4 to 22.5%. The trimmed codes are 14 at tt, 27 at ss_cold, 29 at ss_hot, 2 at ff_cold and 3 at
ff_hot. `doc/characterisation.rst` has the crossing runs on the extracted core and the earlier figures of the
schematic core.

The drawn core, from `signoff run signoff/ring_core.toml` (SIGNOFF PASS) and the own rule scripts (`make rules`),
both in the clean-clone CI check of commit 68d7fec:

| Item | Limit | Figure | Source |
|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | none | layout |
| LVS, delay_cell and ring_core | match | 58 and 290 devices match | layout |
| area of ring_core | | 15523 um2 | layout |
| LU.b, own script | at most 20 um | 9.65 um | layout |
| wide-metal spacing, own script | margin at least 0 | 0.13 um (Metal2) | layout |
| core_swing, core_track, ring biased by the replica amplifier | at least 1.0 V; at most 20 mV | 1.376 V and 7.39 mV at worst (ff_hot) | extracted |
| wire on each ring net, each diode-gate net | | 39.0 to 47.1 fF; 0.7 to 5.0 fF | extracted, ``make extract`` of commit 68d7fec |

## Blocks

| Block | Form | Contents |
|---|---|---|
| delay_cell | xschem (typed out by `xschem/delay_cell.py`) | NMOS pair 12.6/0.13 um, 24 base units and binary segments, each unit alike: a 4.0/0.3 um tail, symmetric loads of 0.3/0.34 um (a diode PMOS and a PMOS on vcp_k), an n-channel diode switch and a p-channel parking device of 0.15 um a unit, the base units' switch held on; start-up kick devices |
| replica_amp | xschem (typed out by `xschem/replica_amp.py`) | PMOS-input folded cascode with its pair's n-well on the common source, bias mirror from ibias, 4.7 pF cap_cmim on vbn, no vbn limiter; every bias line and the ibias pin driven to its off rail in sleep; a bias-ready timer (a copy of the bias current into 0.5 pF, about 250 to 320 ns from a wake) |
| vcp_floor | xschem (typed out by `xschem/vcp_floor.py`) | a ladder of high-resistance poly rungs (100 kOhm, 100 kOhm and 600 kOhm) with a capacitive divider in the same ratios that sets its taps at once from a wake, and a comparator that passes a quarter of vdd to the amplifier's reference in place of vcp while vcp is below vdd/8; off in sleep |
| trim_gates | xschem (typed out by `xschem/trim_gates.py`) | transmission gates for vcp_k and the tail nets, enable gating of the ring tails, unit-square cap_cmim on each switched tail net that return the tail nets' charge at enable and, driven by a line that falls only after the pass gates have closed, take none back when en falls, and the sleep switch between the vcp pin and vcp_int, which is held at vss in sleep |
| pin_buffer | xschem (typed out by `xschem/pin_buffer.py`) | inverters from the vdig pins into the vdd domain; awake and asleep from pwr_on; en_on as en and ready; the kick line, en_on inverted with its fall delayed by about 2.6 ns and off in sleep |
| output_buffer | xschem (typed out by `xschem/output_buffer.py`) | NMOS differential pair with both sides mirrored onto one output, a tail of three ring tail units on vbn, inverters, ck held low while disabled |
| buffer_load | xschem | a pair with no current, sized to take the charge of the output_buffer's loaded inputs, for stages 1 to 3 |
| ring_core | SPICE (`spice/ring_core.spice`), drawn by `layout/ring_core.tcl` | four ring cells and the replica cell |
| tauringtrim | SPICE (`spice/tauringtrim.spice`) | the macro, estimated routing loads and 20 pF of supply decoupling |
| trim_ctrl | SystemVerilog (`rtl/trim_ctrl.sv`), closed by `flow/` | counts ring/32 over 2048 cycles of the 200 MHz reference behind a two-flop synchroniser, 10-bit saturating counter, binary search of the code from its top bit, code 0 counted, fail flag |
| model | Python (`tauringtrim/model.py`) | frequency against Vc and code: EKV load current, self-loading that grows with Vc, one parameter set a corner in `tauringtrim/model_parameters.json` (written by `tauringtrim/make_parameters.py`); the Vc-to-frequency response with the replica loop's pole and zero and the lag of the loads' gate node (`tauringtrim/response.py`) |

The ring's tail unit of 4.0 by 0.3 um and the count of 24 base units are set once, in `xschem/units.py`. The
delay cell's tails, the trim gates' balance capacitors (their area in proportion to the tail gate area, the base
one also to the base units) and the output buffer's tail of three units follow it, and the model reads the
base count from it. A trial unit is given to all three generators alike, for example
`python3 xschem/delay_cell.py wt=4.5` and the same `wt=4.5` to `xschem/trim_gates.py` and
`xschem/output_buffer.py`, because each generator writes only its own schematic.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | regulated VCO domain |
| vss | supply | 0 V | substrate |
| vcp | input | vdd - Vc | Vc from 0.70 V to vdd - 0.25 V; a running ring keeps running with vcp from vdd - 0.70 V down to 0 V (vc_range); en rising with vcp held just below vdd/8 latched the ring at ff_cold and ff_hot, so raise en with vcp at 0 V or inside the control range; falling from vdd - 0.05 V at 10 mV/ns with en high it reaches full swing by Vc 0.70 V only at ff_hot (top_start, pending) |
| ibias | input | 10 uA into the macro | replica amplifier bias; the source may be off in sleep, and the pin is then held at vss |
| en | input | vdig, 1.08 to 1.32 V | high runs the ring once the bias is ready; low stops it and keeps the bias loop settled, so en may rise again at any time after it falls (restart) |
| pwr_on | input | vdig | low, or a vdig domain that is off, puts the macro to sleep; rise it before en, or with en already high |
| code[4:0] | input | vdig | trim code, static while running |
| ck | output | vdd CMOS | low while disabled |

## Sign-off

`signoff` is a required tool: it runs the benches in `signoff/tauringtrim.toml` at the corners of the
specification and holds every figure to its row. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with the reason and the best
figure; that list also names every part not built yet.

## Use

On a fresh machine with the kit under `$PDK_ROOT`:

```
make sim         # the ring at code 16 and Vc 0.80 V, typical corner
make layout      # build/layout/delay_cell.gds and ring_core.gds, drawn by Magic
make layout-png  # doc/ring_core_layout.png from the layout
make extract     # Magic's extraction of the core and the project's own, merged netlist
make rules       # own LU.b and wide-line spacing scripts on build/layout/ring_core.gds
make crossings   # shortest benches at the crossings of the ranges, outside CI
make vc-hold     # vcp held at 0 V for 1 us and released, outside CI
make logic       # the trim logic's cocotb bench around the model and its Icarus reset test
make flow        # the trim logic through the kit's OpenROAD flow at 200 MHz, timed at slow and fast
make response    # the Vc-to-frequency response against a 10 mV vcp step on transistors at tt, outside CI
make powerup-slow  # the power-up bench on a 10 us supply ramp at tt, outside CI
make powerup-fine  # the power-up bench at a 10 ps step throughout at tt, outside CI
make pinned-code # the code that the logic picks from the model, on the macro's pins at ss_cold and ff_hot
make test        # pytest, then signoff run on every configuration, then the pending list

python3 -m tauringtrim.make_parameters  # refits tauringtrim/model_parameters.json at every corner
python3 doc/plots.py                    # the datasheet's curves, from a signoff run and make response
```

`.ci/run` installs what the tests use and calls `make test`. The frequency measurement
(`tauringtrim/measure.py`) takes many interpolated crossings after settling and raises on a ring that stops,
so a stopped ring never reads as a low frequency. Jitter is an estimate from .noise of one loaded cell held at
its crossing, because ngspice has no periodic noise analysis and its devices are silent in a transient run.

## CPU time

The clean-clone CI check of commit 68d7fec (`bash .ci/run` with an empty HOME, both configurations) took 32.8
minutes of wall time and 11311 s of user CPU on eight cores, and ended SIGNOFF PASS for ring_core and SIGNOFF OPEN
for tauringtrim. That is over the budget of 30 minutes and 2.5 CPU-hours. On the same machine and day the same
check of commit af0ea15, before the restart bench, the trapezoidal osc run and the circuit changes, took 36.0
minutes and 11754 s (with ``make response``, ``make standby`` and ``make pinned-code`` beside it for part of its
first quarter hour), against 25.9 minutes and 8841 s for its parent 9a334c8 in an earlier session, so the excess
comes from the machine more than from the change. The check of commit ca08f95, with the same circuits and CI
benches and the same figures, took 39.6 minutes and 13843 s an hour later with nothing else running. The restart bench takes 227 s for five corners and the osc bench's
trapezoidal run about 20 s. One osc run at tt takes 19.8 s of CPU on the own extraction and 90.2 s on Magic's
netlist (commit 901a38a), which is why the own extraction is signed off. The characterisation record gives every
CI check and each bench's share.

## Documents

- `doc/datasheet.rst`: ports, operating range, every row with its figure and source, the model and the curves.
- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the benches that cover them.
- `doc/layout_rules.rst`: the own scripts for LU.b and the wide-line spacing rules, their figures and command lines.
- `doc/layout.rst`: the drawn core, its sign-off and its wiring capacitance.
- `doc/characterisation.rst`: the figures at each corner, at the crossings, and the CPU time of each bench.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
