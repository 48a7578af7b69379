"""Writes xschem/replica_amp.sch and replica_amp.sym."""
import os

from sheet import PR, Sheet, num, symbol

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [('vcp', 'in'), ('rlow', 'in'), ('ibias', 'in'), ('vbn', 'out'), ('vdd', 'inout'), ('vss', 'inout')]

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

sheet.write(os.path.join(HERE, 'replica_amp.sch'))
symbol(os.path.join(HERE, 'replica_amp.sym'), PORTS)
