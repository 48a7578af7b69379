# tauringtrim

tauringtrim is a trimmed, replica-biased differential ring VCO hard macro on IHP SG13G2 for the clock
multiplier of a 2.5 Gb/s optical-link transceiver. It runs at 1.25 GHz on the regulated VCO domain of 1.14 to
1.26 V from -40 to 105 C, is built only from sg13_lv devices, and a 5-bit trim code places 1.25 GHz inside its
control range at every corner. Four delay cells with symmetric loads form the ring. A replica cell and a
folded-cascode amplifier set the tail bias so that the low level of every cell equals the control node vcp,
which makes the swing equal to Vc = vdd - vcp and the delay insensitive to the supply.

```
  vcp ---+-------------------------------+            code[4:0]  en   (vdig domain)
         |                               |                |       |
         v                               v           +--------------------+
  +----------------+   vbn   +------------------+    |     pin_buffer     |
  |   trim_gates   |<--------|   replica_amp    |<-- ibias (10 uA)        |
  | vcp_k, tails   |         | folded cascode,  |    +--------------------+
  +----------------+         | 4.7 pF on vbn    |         |  on/off, en_on/en_off, kick
         |                   +------------------+         |
         v                      ^ rlow                     |
  +--------------------------------------------------------------------+
  | ring_core: replica delay_cell (inp = vdd, inn = vcp)                |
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
layout (see the document Layout of the ring core). The figures are from `signoff run
signoff/tauringtrim.toml -j 8` of commit 901a38a; the mismatch rows run the core's schematic with the
extracted output wire loads. The redrawn core misses several rows, each listed with its figure in
`signoff/pending`: the trim rows, and the ring does not yet start from a disabled state. The diode-gate nets
have been redrawn since that run, and the trim runs made on the new drawing at ss_cold and ff_hot are in the
failure note Diode-gate wiring bends the trim. The output wiring has been redrawn after that, and the osc and
trim runs on it are in the failure note Extracted core at half the schematic's frequency. The model is not
built.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| centred: code 16, Vc 0.80 V | 1.1875 to 1.3125 GHz | 1.238 GHz | tt | osc, extracted |
| trimmed: error at the trimmed code | at most 3% | 1.05 to 2.24%; 11.46% at ss_cold, unmet | all five | trim, extracted |
| cover_low: trimmed code at Vc 0.70 V | at most 1.1 GHz | 0.61 to 0.89 GHz | all five | trim, extracted |
| cover_high: trimmed code at vdd - 0.25 V | at least 1.4 GHz | 1.58 to 2.19 GHz | all five | trim, extracted |
| monotonic: least step | at least 0% | 0.30% (ff_cold) | all five | trim, extracted |
| trim_step: largest step | at most 4% | 4.58 to 5.56% (ff_hot), unmet | all five | trim, extracted |
| supply: sensitivity | at most 0.5 | 0.452 (ss_hot) | all five | supply, extracted |
| startup: full swing after en | at most 20 ns | 1.34 to 4.56 ns in every case at Vc 0.70 V, but no figure while the vcp 0 V cases latch, unmet | all five | startup, extracted, 67639e0 |
| power at the trimmed code | at most 4.4 mW | 4.417 mW, unmet | tt | trim, extracted, 67639e0 |
| mc_oscillate | every sample | 60 of 60 | ss_cold at -40 and 105 C | mc, schematic |
| mc_trim | 96.6% within 3% | 0 of 30 at -40 C, 30 of 30 at 105 C, unmet | ss_cold at -40 and 105 C | mc, schematic |
| replica_track | at most 20 mV | 0.35 to 5.73 mV (ff_hot) | all five | replica, extracted, 67639e0 |
| loop_stability | at least 60 deg | 78.9 deg (ff_cold); 5.5 dB of dc loop gain at ff_hot, code 31 | all five | loop, extracted, 67639e0 |
| trim_step_stretch | 3% | 5.56%, unmet | all five | trim, extracted |
| model, logic, flow | | not built yet | | pending |

Project rows in the same run: ck_duty 0.501 at tt (0.45 to 0.55); code 0 at most 1.117 GHz (ff_hot) against
1.25 GHz; code 31 at 1.107 GHz (ss_cold) and 1.222 GHz (ss_hot), under 1.25 GHz; vc_range met at ff_cold and
ff_hot, the ring stopping at tt, ss_cold and ss_hot. `doc/characterisation.rst` has the earlier figures of the
schematic core at each corner and at the crossings of the ranges.

The drawn core, from `signoff run signoff/ring_core.toml` (SIGNOFF PASS) and the own rule scripts (`make rules`),
both on commit ade2860:

| Item | Limit | Figure | Source |
|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | none | layout |
| LVS, delay_cell and ring_core | match | 54 and 270 devices match | layout |
| area of ring_core | | 11140 um2 | layout |
| LU.b, own script | at most 20 um | 7.65 um | layout |
| wide-metal spacing, own script | margin at least 0 | 0.23 um (Metal2) | layout |
| core_swing, core_track, ring biased by the replica amplifier | at least 1.0 V; at most 20 mV | 1.39 V and 2.46 mV at worst (ff_hot) | extracted |
| wire on each cell output, each ring net, each diode-gate net | | 22.6 to 23.5 fF; 31.2 to 38.0 fF; 0.7 to 3.4 fF | extracted |

## Blocks

| Block | Form | Contents |
|---|---|---|
| delay_cell | xschem (typed out by `xschem/delay_cell.py`) | NMOS pair 12/0.13 um, tail of 16 base units and binary segments of 2.0/0.3 um units, symmetric loads of 0.37/0.25 um units (a diode PMOS and a PMOS on vcp_k), p-channel diode-gate switches of 0.15 um a unit (0.3 um at least), start-up kick devices |
| replica_amp | xschem (typed out by `xschem/replica_amp.py`) | PMOS-input folded cascode with its pair's n-well on the common source, bias mirror from ibias, 4.7 pF cap_cmim on vbn, no vbn limiter |
| trim_gates | xschem (typed out by `xschem/trim_gates.py`) | transmission gates for vcp_k and the tail nets, enable gating of the ring tails, a cap_cmim from each ring enable line to vbn that returns the tail nets' charge at enable |
| pin_buffer | xschem (typed out by `xschem/pin_buffer.py`) | inverters from the vdig pins into the vdd domain; the kick line, en_off with its fall delayed by about 2.6 ns |
| output_buffer | xschem | NMOS differential pair with both sides mirrored onto one output, inverters, ck held low while disabled |
| buffer_load | xschem | a pair with no current, sized to take the charge of the output_buffer's loaded inputs, for stages 1 to 3 |
| ring_core | SPICE (`spice/ring_core.spice`), drawn by `layout/ring_core.tcl` | four ring cells and the replica cell |
| tauringtrim | SPICE (`spice/tauringtrim.spice`) | the macro, estimated routing loads and 20 pF of supply decoupling |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | regulated VCO domain |
| vss | supply | 0 V | substrate |
| vcp | input | vdd - Vc | Vc from 0.70 V to vdd - 0.25 V; from 0 V to vdd the ring keeps running |
| ibias | input | 10 uA into the macro | replica amplifier bias |
| en | input | vdig, 1.08 to 1.32 V | high runs the ring; low stops it and keeps the bias loop settled |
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
make test        # pytest, then signoff run on every configuration, then the pending list
```

`.ci/run` installs what the tests use and calls `make test`. The frequency measurement
(`tauringtrim/measure.py`) takes many interpolated crossings after settling and raises on a ring that stops,
so a stopped ring never reads as a low frequency. Jitter is an estimate from .noise of one loaded cell held at
its crossing, because ngspice has no periodic noise analysis and its devices are silent in a transient run.

## CPU time

The full run of the tauringtrim configuration on commit 901a38a took 20 minutes of wall time for its spec
check on eight cores. One osc run at tt takes 19.8 s of CPU on the own extraction and 90.2 s on Magic's
netlist, which is why the own extraction is signed off. The whole CI check (`bash .ci/run` on a clean clone
of commit ddfddcb, with an empty HOME) took 20.4 minutes of wall time and 2.17 CPU-hours on eight cores, and
ended SIGNOFF PASS for ring_core and SIGNOFF OPEN for tauringtrim. The characterisation record gives each
bench's share.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the benches that cover them.
- `doc/layout_rules.rst`: the own scripts for LU.b and the wide-line spacing rules, their figures and command lines.
- `doc/layout.rst`: the drawn core, its sign-off and its wiring capacitance.
- `doc/characterisation.rst`: the figures at each corner, at the crossings, and the CPU time of each bench.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
