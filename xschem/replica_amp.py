"""Writes xschem/replica_amp.sch and replica_amp.sym."""
import os

from sheet import PR, Sheet, num, symbol

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [('vcp', 'in'), ('rlow', 'in'), ('ibias', 'in'), ('awake', 'in'), ('asleep', 'in'), ('vbn', 'out'),
         ('ready', 'out'), ('vdd', 'inout'), ('vss', 'inout')]

sheet = Sheet()
sheet.ports(PORTS, -500, -300, pitch=25)
pitch_x, pitch_y = 500, 320


def section(row, title):
    y = row * pitch_y
    sheet.text(-500, y - 90, title, 0.4)
    return y



# bias
y = section(0, 'bias')
sheet.mos('nmos', 'mb1', 0, y, 'ibias', 'ibias', 'vss', 'vss', 2, 1, 1, 'ibias diode, its 10 uA\nsets every current')
sheet.mos('nmos', 'mb2', pitch_x, y, 'pbias', 'ibias', 'vss', 'vss', 2, 1, 1, '10 uA into the\npmos bias diode')
sheet.mos('pmos', 'mp6', 2 * pitch_x, y, 'pbias', 'pbias', 'vdd', 'vdd', 4, 1, 2, 'pmos bias diode at 10 uA')
sheet.mos('pmos', 'mp9', 3 * pitch_x, y, 'vcasn', 'pbias', 'vdd', 'vdd', 2, 1, 1, '5 uA into the vcasn diode')
sheet.mos('nmos', 'mb3', 4 * pitch_x, y, 'vcasn', 'vcasn', 'vss', 'vss', 0.5, 4, 1,
          'long and narrow, vcasn about one\noverdrive above the sink gates')

# input pair
y = section(1, 'input pair')
sheet.mos('pmos', 'mp5', 0, y, 'src', 'pbias', 'vdd', 'vdd', 16, 1, 8, '40 uA tail,\nfour times the bias diode')
for i, (name, drain, gate) in enumerate((('mp1', 'fold1', 'vcp'), ('mp2', 'fold2', 'rlow'))):
    sheet.mos('pmos', name, (1 + i) * pitch_x, y, drain, gate, 'src', 'src', 20, 0.5, 4,
              'wide and 0.5 um long, weak inversion at 20 uA\nwell on src keeps headroom at vcp 0.44 V, ss_cold')

# folding
y = section(2, 'folding')
sheet.mos('nmos', 'mn3', 0, y, 'fold1', 'ibias', 'vss', 'vss', 6, 1, 2, '30 uA sink, 3 x ibias diode\n10 uA left in the cascode')
sheet.mos('nmos', 'mn4', pitch_x, y, 'fold2', 'ibias', 'vss', 'vss', 6, 1, 2, '30 uA sink, 3 x ibias diode\n10 uA left in the cascode')
sheet.mos('nmos', 'mn5', 2 * pitch_x, y, 'vbn', 'vcasn', 'fold1', 'vss', 4, 0.5, 2, 'cascode, 0.5 um\nfor output resistance')
sheet.mos('nmos', 'mn6', 3 * pitch_x, y, 'mirror', 'vcasn', 'fold2', 'vss', 4, 0.5, 2, 'cascode, 0.5 um\nfor output resistance')

# mirror load
y = section(3, 'mirror load')
sheet.mos('pmos', 'mp8', 0, y, 'mirror', 'mirror', 'vdd', 'vdd', 4, 1, 2, 'as mp7')
sheet.mos('pmos', 'mp7', pitch_x, y, 'vbn', 'mirror', 'vdd', 'vdd', 4, 1, 2,
          'plain mirror, lets vbn rise to about\nvdd - 0.15 V for the tails at ss_cold')

# vbn has no limiter. A fixed limit low enough to matter at vcp 0 V loads vbn where the stack needs it at
# ff_hot, code 31, Vc = vdd - 0.25 V.

# compensation
y = section(6, 'compensation')
sheet.cmim('cc', 20, y, 'vbn', 'vss', '56u', '56u',
           note='4.7 pF, dominant pole of the replica loop\nand reservoir for the ring tail gates at enable')

# sleep
# Every bias line is driven to its off rail, so that no mirror conducts and no gate floats while the bias
# source is off. The ibias pin is grounded too, so a source left on flows into the pin and not from vdd.
y = section(7, 'sleep')
sheet.mos('nmos', 'off_ibias', 0, y, 'ibias', 'asleep', 'vss', 'vss', 1, 0.13, 1, 'pin to vss')
sheet.mos('pmos', 'off_pbias', pitch_x, y, 'pbias', 'awake', 'vdd', 'vdd', 1, 0.13, 1, 'pmos mirrors off')
sheet.mos('pmos', 'off_mirror', 2 * pitch_x, y, 'mirror', 'awake', 'vdd', 'vdd', 1, 0.13, 1, 'load mirror off')
sheet.mos('nmos', 'off_vcasn', 3 * pitch_x, y, 'vcasn', 'asleep', 'vss', 'vss', 0.5, 0.13, 1, 'cascodes off')
sheet.mos('nmos', 'off_vbn', 4 * pitch_x, y, 'vbn', 'asleep', 'vss', 'vss', 1, 0.13, 1, 'every tail off')

# bias ready
# A copy of the bias current charges a capacitor from the wake, so the ring is enabled only once vbn has
# settled. In sleep the capacitor is held empty.
y = section(8, 'bias ready')
sheet.mos('pmos', 'ramp_source', 0, y, 'ramp', 'pbias', 'vdd', 'vdd', 0.5, 1, 1, 'one eighth of mp6, 1.25 uA')
sheet.mos('nmos', 'ramp_reset', pitch_x, y, 'ramp', 'asleep', 'vss', 'vss', 0.5, 0.13, 1, 'empties the ramp')
sheet.cmim('cramp', 2 * pitch_x, y, 'ramp', 'vss', '18u', '18u', note='0.5 pF, about 250 ns to the threshold')
sheet.mos('nmos', 'n_ready_b', 3 * pitch_x, y, 'ready_b', 'ramp', 'vss', 'vss', 0.3, 0.13, 1, 'senses the ramp')
sheet.mos('pmos', 'p_ready_b', 4 * pitch_x, y, 'ready_b', 'ramp', 'vdd', 'vdd', 0.6, 0.13, 1, 'senses the ramp')
sheet.mos('nmos', 'n_ready', 5 * pitch_x, y, 'ready', 'ready_b', 'vss', 'vss', 0.5, 0.13, 1, 'squares the edge')
sheet.mos('pmos', 'p_ready', 6 * pitch_x, y, 'ready', 'ready_b', 'vdd', 'vdd', 1, 0.13, 1, 'squares the edge')

sheet.write(os.path.join(HERE, 'replica_amp.sch'))
symbol(os.path.join(HERE, 'replica_amp.sym'), PORTS)
