"""Writes xschem/output_buffer.sch and output_buffer.sym, with the tail unit overrides wt=... and lt=... (um)."""
import os
import sys

from sheet import Sheet, symbol
from units import tail_unit

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [('inp', 'in'), ('inn', 'in'), ('en_on', 'in'), ('en_off', 'in'), ('vbn', 'in'), ('ck', 'out'),
         ('vdd', 'inout'), ('vss', 'inout')]

# vbn is set so that the ring's tails carry the replica's current, so this tail is counted in ring tail units
# to keep its own current when the unit changes
TAIL_UNITS = 3
TAIL_WIDTH, TAIL_LENGTH = tail_unit(sys.argv[1:])

sheet = Sheet()
sheet.ports(PORTS, -900, 0, pitch=25)
pitch_x, pitch_y = 400, 300

# n side diode, mirrored twice onto single
y = 0
sheet.text(-60, y - 100, 'n side diode, mirrored twice onto single', 0.4)
sheet.mos('pmos', 'mirror_in_n', 0, y, 'mirror_n', 'mirror_n', 'vdd', 'vdd', 1, 0.13, 1, 'equal to mirror_in')
sheet.mos('pmos', 'mirror_mid', pitch_x, y, 'sink', 'mirror_n', 'vdd', 'vdd', 1, 0.13, 1, 'equal to the diode')
sheet.mos('nmos', 'sink_in', 2 * pitch_x, y, 'sink', 'sink', 'vss', 'vss', 0.5, 0.13, 1, 'small, fast second pole')
sheet.mos('nmos', 'sink_out', 3 * pitch_x, y, 'single', 'sink', 'vss', 'vss', 1.5, 0.13, 1,
          'three times sink_in, as mirror_out')

# p side diode, mirrored onto single
y += pitch_y
sheet.text(-60, y - 100, 'p side diode, mirrored onto single', 0.4)
sheet.mos('pmos', 'mirror_in', 0, y, 'mirror_p', 'mirror_p', 'vdd', 'vdd', 1, 0.13, 1, 'short l, fast mirror pole')
sheet.mos('pmos', 'mirror_out', pitch_x, y, 'single', 'mirror_p', 'vdd', 'vdd', 3, 0.13, 3, 'three times the diode')

# input pair
y += pitch_y
sheet.text(-60, y - 100, 'input pair', 0.4)
sheet.mos('nmos', 'pair_p', 0, y, 'mirror_p', 'inp', 'tail', 'vss', 2.8, 0.13, 3, '4 fF on stage 4, as each dummy')
sheet.mos('nmos', 'pair_n', pitch_x, y, 'mirror_n', 'inn', 'tail', 'vss', 2.8, 0.13, 3, '4 fF on stage 4, as each dummy')

# tail on vbn while enabled
y += pitch_y
sheet.text(-60, y - 100, 'tail on vbn while enabled', 0.4)
sheet.mos('nmos', 'tail', 0, y, 'tail', 'tail_gate', 'vss', 'vss', TAIL_UNITS * TAIL_WIDTH, TAIL_LENGTH,
          2 * TAIL_UNITS,
          f'on vbn, {TAIL_UNITS} ring tail units of {TAIL_WIDTH:g}/{TAIL_LENGTH:g},\ntracks the cell current')
sheet.mos('nmos', 'gate_n', pitch_x, y, 'tail_gate', 'en_on', 'vbn', 'vss', 1, 0.13, 1,
          'tail gate settles within about 1 ns')
sheet.mos('pmos', 'gate_p', 2 * pitch_x, y, 'tail_gate', 'en_off', 'vbn', 'vbn', 1, 0.13, 1,
          'well on vbn, no body effect')
sheet.mos('nmos', 'gate_off', 3 * pitch_x, y, 'tail_gate', 'en_off', 'vss', 'vss', 0.3, 0.13, 1, 'turns the tail off')

# ck, held low while en_on is low
y += pitch_y
sheet.text(-60, y - 100, 'held low while en_on is low', 0.4)
sheet.mos('nmos', 'nand_a', 0, y, 'ck_b', 'single', 'nand_mid', 'vss', 1.2, 0.13, 1, 'with nand_p, sets the duty cycle')
sheet.mos('nmos', 'nand_b', pitch_x, y, 'nand_mid', 'en_on', 'vss', 'vss', 1.2, 0.13, 1, 'equal to nand_a')
sheet.mos('pmos', 'nand_p', 2 * pitch_x, y, 'ck_b', 'single', 'vdd', 'vdd', 1.4, 0.13, 1, 'sets the duty cycle, see nand_a')
sheet.mos('pmos', 'nand_en', 3 * pitch_x, y, 'ck_b', 'en_on', 'vdd', 'vdd', 1.4, 0.13, 1, 'equal to nand_p')
sheet.mos('pmos', 'drive_p', 4 * pitch_x, y, 'ck', 'ck_b', 'vdd', 'vdd', 3, 0.13, 2,
          'flip-flop clock pin and 10 fF, 80 ps edges')
sheet.mos('nmos', 'drive_n', 5 * pitch_x, y, 'ck', 'ck_b', 'vss', 'vss', 3, 0.13, 2,
          'flip-flop clock pin and 10 fF, 80 ps edges')

# local wire loads
y += pitch_y
for i, net in enumerate(('single', 'mirror_p', 'mirror_n', 'sink', 'ck_b')):
    sheet.cpara(f'cw_{net}', i * 200, y, net, 'vss', '1f', 'estimated wire load' if i == 0 else '')

sheet.write(os.path.join(HERE, 'output_buffer.sch'))
symbol(os.path.join(HERE, 'output_buffer.sym'), PORTS)
