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
  +----------------+         | vbn limiter      |         |  on/off, en_on/en_off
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

The figures in the first table are from the schematic of the core with the kit's junction areas and
estimated wire loads, from `signoff run signoff/tauringtrim.toml` of commit d95a94a (the full run of the
characterisation record). The model is not built. The core is drawn and clean in DRC and LVS, but every row
below still runs on its schematic, because the drawn wiring halves the frequency (second table and the pending
list).

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| centred: code 16, Vc 0.80 V | 1.1875 to 1.3125 GHz | 1.301 GHz | tt | osc, schematic |
| trimmed: error at the trimmed code | at most 3% | 0.03 to 1.50% | all five | trim, schematic |
| cover_low: trimmed code at Vc 0.70 V | at most 1.1 GHz | 0.68 to 0.96 GHz | all five | trim, schematic |
| cover_high: trimmed code at vdd - 0.25 V | at least 1.4 GHz | 1.64 to 2.15 GHz | all five | trim, schematic |
| monotonic: least step | at least 0% | 0.88% (ff_hot) | all five | trim, schematic |
| trim_step: largest step | at most 4% | 3.91% (ss_cold) | all five | trim, schematic |
| supply: sensitivity | at most 0.5 | 0.245 (ss_cold) | all five | supply, schematic |
| startup: full swing after en | at most 20 ns | 12.7 ns (ss_cold) | all five | startup, schematic |
| power at the trimmed code | at most 4.4 mW | 3.36 mW | tt | trim, schematic |
| mc_oscillate, mc_trim | every sample; 96.6% within 3% | 60 of 60 within 3% (worst 0.68%) | ss_cold at -40 and 105 C | mc, schematic |
| replica_track | at most 20 mV | 6.1 mV (ff_hot) | all five | replica, schematic |
| loop_stability | at least 60 deg | 77.7 deg (ff_cold) | all five | loop, schematic |
| jitter (stretch), an estimate from .noise | 1.5 ps | 0.54 ps (ss_cold) | all five | jitter, schematic |
| trim_step_stretch | 3% | 3.91%, unmet | all five | trim, schematic |
| model, logic, flow | | not built yet | | pending |

Project rows in the same run: ck_duty 0.538 at tt (0.45 to 0.55); start-up with vcp at 0 V and 0.25 V at most
11.4 ns (20 ns); code 31 at least 1.2606 GHz (ss_cold) and code 0 at most 1.2040 GHz (ff_cold) against 1.25 GHz;
vc_range met at every corner. `doc/characterisation.rst` has the figures at each corner and at the crossings of
the ranges.

The drawn core, from `signoff run signoff/ring_core.toml` (SIGNOFF PASS) and the own rule scripts (`make rules`),
both in the CI check of commit 0640f68:

| Item | Limit | Figure | Source |
|---|---|---|---|
| DRC, the kit's KLayout deck | no violation | none | layout |
| LVS, delay_cell and ring_core | match | 64 and 320 devices match | layout |
| area of ring_core | | 23309 um2 | layout |
| LU.b, own script | at most 20 um | 16.73 um | layout |
| wide-metal spacing, own script | margin at least 0 | 0.23 um (Metal2) | layout |
| core_swing, core_track, ring biased by the replica amplifier | at least 1.0 V; at most 20 mV | met at tt, ss_cold, ff_hot | extracted |
| wire on each cell output | 5 fF estimated | 69.2 and 69.9 fF | extracted |
| centred on the extracted core | 1.1875 to 1.3125 GHz | 0.599 GHz, unmet | extracted |

The wire figures and the extracted frequency are from the layout of the cell before the stronger stack (see the
document Layout of the ring core); the DRC, LVS and area figures are from the present cell.

## Blocks

| Block | Form | Contents |
|---|---|---|
| delay_cell | xschem (typed out by `xschem/delay_cell.py`) | NMOS pair 16/0.25 um, tail of 20 base units and binary segments of 1.75/0.3 um units, symmetric loads of 0.25/0.25 um units (a diode PMOS and a PMOS on vcp_k), diode-gate switches of 0.15 um a unit, start-up kick devices |
| replica_amp | xschem (typed out by `xschem/replica_amp.py`) | PMOS-input folded cascode with its pair's n-well on the common source, bias mirror from ibias, vbn limiter at five sevenths of vdd, 4.7 pF cap_cmim on vbn |
| trim_gates | xschem (typed out by `xschem/trim_gates.py`) | transmission gates for vcp_k and the tail nets, enable gating of the ring tails |
| pin_buffer | xschem (typed out by `xschem/pin_buffer.py`) | inverters from the vdig pins into the vdd domain |
| output_buffer | xschem | NMOS differential pair with mirror load, inverters, ck held low while disabled |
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
make rules       # own LU.b and wide-line spacing scripts on build/layout/ring_core.gds
make crossings   # shortest benches at the crossings of the ranges, outside CI
make test        # pytest, then signoff run on every configuration, then the pending list
```

`.ci/run` installs what the tests use and calls `make test`. The frequency measurement
(`tauringtrim/measure.py`) takes many interpolated crossings after settling and raises on a ring that stops,
so a stopped ring never reads as a low frequency. Jitter is an estimate from .noise of one loaded cell held at
its crossing, because ngspice has no periodic noise analysis and its devices are silent in a transient run.

## CPU time

The full run of the tauringtrim configuration took 21.1 minutes of wall time and 2.05 CPU-hours on eight cores;
the ring_core configuration adds about 4.3 CPU-minutes. The whole CI check (`bash .ci/run` on a clean clone of
commit 0640f68, with an empty HOME) took 17.2 minutes of wall time and 1.88 CPU-hours on eight cores, and ended
SIGNOFF PASS for ring_core and SIGNOFF OPEN for tauringtrim, with only the model, logic and flow rows open. The mismatch bench, with 60 samples of four runs, is
the largest share. One osc run on the extracted core (`signoff sim` at tt with ring_core given its layout key, on the cells of
commit d95a94a) took 89 s of CPU against 16 s on the schematic, which is one
reason the rows do not yet run on it. The characterisation record gives each bench's share.

## Documents

- `doc/design_review.rst`: the failing cases found in the plan, their fixes and the benches that cover them.
- `doc/layout_rules.rst`: the own scripts for LU.b and the wide-line spacing rules, their figures and command lines.
- `doc/layout.rst`: the drawn core, its sign-off and its wiring capacitance.
- `doc/characterisation.rst`: the figures at each corner, at the crossings, and the CPU time of each bench.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
