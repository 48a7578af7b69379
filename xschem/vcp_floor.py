"""Writes xschem/vcp_floor.sch and vcp_floor.sym."""
import os

from sheet import Sheet, symbol

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [('vcp', 'in'), ('awake', 'in'), ('asleep', 'in'), ('ref', 'out'), ('vdd', 'inout'), ('vss', 'inout')]

# ladder taps, tap1 at vdd/8 and tap2 at vdd/4
# The floor must start code 31 from the ss_bcs crossing at 1.14 V, where 0.31 V is the most that does, to
# ff_hot at 1.26 V, where 0.28 V is the least. A quarter of vdd lies in the middle with the present delay cell,
# so the ratio has to be measured again whenever the cell's sizes change.
DETECT_TAP = 1
FLOOR_TAP = 2

sheet = Sheet()
sheet.ports(PORTS, -400, -300, pitch=25)
pitch_x, pitch_y = 400, 260

# ladder
# High-resistance poly rungs of about 100 kOhm a unit set tap1 and tap2 at an eighth and a quarter of the ladder's
# top with 1.5 uA at every corner, the upper rung being six units in series. A capacitive divider in the same
# ratios sets the taps at once as the top rises, from power-up and from every wake, and the rungs take out the
# error of the gates and wells on the taps within about 0.3 us.
sheet.rhigh('rung0', 0, 0, f'tap{DETECT_TAP}', 'vss', '0.5e-6', '34e-6', 'one unit, 100 kOhm')
sheet.rhigh('rung1', pitch_x, 0, f'tap{FLOOR_TAP}', f'tap{DETECT_TAP}', '0.5e-6', '34e-6', 'one unit')
sheet.rhigh('rung_upper', 2 * pitch_x, 0, 'top', f'tap{FLOOR_TAP}', '0.5e-6', '204e-6', 'six units')

# divider, tap1 at 1/8 and tap2 at 1/4 of the top
# Unit capacitors of about 0.5 pF, six below tap1, six between the taps and one above tap2, so that tap2 holds
# 2 pF against the charge of the amplifier input gate at the switch.
y = -pitch_y
sheet.cmim('cdetect', 0, y, f'tap{DETECT_TAP}', 'vss', '18u', '18u', 6, '3 pF')
sheet.cmim('cmiddle', pitch_x, y, f'tap{FLOOR_TAP}', f'tap{DETECT_TAP}', '18u', '18u', 6, '3 pF')
sheet.cmim('cupper', 2 * pitch_x, y, 'top', f'tap{FLOOR_TAP}', '18u', '18u', 1, '0.5 pF')

# ladder supply, off in sleep
sheet.mos('pmos', 'top_on', 3 * pitch_x, y, 'top', 'asleep', 'vdd', 'vdd', 2, 0.13, 1, 'charges the divider at a wake')
sheet.mos('nmos', 'top_off', 4 * pitch_x, y, 'top', 'asleep', 'vss', 'vss', 1, 0.13, 1, 'empties it in sleep')

# comparator
# vcp falling below the detect tap steers the tail into the diode side and pulls low_b down
y = pitch_y
sheet.mos('pmos', 'ctail', 0, y, 'csrc', 'asleep', 'vdd', 'vdd', 0.5, 4, 1, 'long tail, 3 to 4 uA, off in sleep')
sheet.mos('pmos', 'cin', pitch_x, y, 'cdiode', 'vcp', 'csrc', 'csrc', 2, 0.5, 1, 'well on csrc, works at vcp 0 V')
sheet.mos('pmos', 'cref', 2 * pitch_x, y, 'low_b', f'tap{DETECT_TAP}', 'csrc', 'csrc', 2, 0.5, 1, 'as cin')
sheet.mos('nmos', 'cdiode', 3 * pitch_x, y, 'cdiode', 'cdiode', 'vss', 'vss', 1, 1, 1, 'mirror load')
sheet.mos('nmos', 'cmirror', 4 * pitch_x, y, 'low_b', 'cdiode', 'vss', 'vss', 1, 1, 1, 'as cdiode')
sheet.mos('nmos', 'csleep', 5 * pitch_x, y, 'low_b', 'asleep', 'vss', 'vss', 0.3, 0.13, 1, 'flag held in sleep')

# flag and its complement
# low_b only rises to about csrc, so the first inverter's pmos is kept weak
y = 2 * pitch_y
sheet.mos('pmos', 'flag_p', 0, y, 'low', 'low_b', 'vdd', 'vdd', 0.3, 0.5, 1, 'weak, off with its gate at csrc')
sheet.mos('nmos', 'flag_n', pitch_x, y, 'low', 'low_b', 'vss', 'vss', 1, 0.13, 1, 'overcomes flag_p')
sheet.mos('pmos', 'pass_p', 2 * pitch_x, y, 'high', 'low', 'vdd', 'vdd', 1, 0.13, 1, 'plain inverter')
sheet.mos('nmos', 'pass_n', 3 * pitch_x, y, 'high', 'low', 'vss', 'vss', 0.5, 0.13, 1, 'plain inverter')

# reference select
# ref feeds only the amplifier's input gate, so the closed gate adds no offset to the replica loop
y = 3 * pitch_y
sheet.mos('nmos', 'vcp_n', 0, y, 'ref', 'high', 'vcp', 'vss', 2, 0.13, 1, 'passes vcp in normal operation,\nwide, in series with the input gate')
sheet.mos('pmos', 'vcp_p', pitch_x, y, 'ref', 'low', 'vcp', 'vdd', 2, 0.13, 1, 'as vcp_n, passes vcp near vdd')
sheet.mos('nmos', 'floor_n', 2 * pitch_x, y, 'ref', 'low', f'tap{FLOOR_TAP}', 'vss', 0.3, 0.13, 1, 'passes the floor, narrow:\nit charges only the input gate')
sheet.mos('pmos', 'floor_p', 3 * pitch_x, y, 'ref', 'high', f'tap{FLOOR_TAP}', 'vdd', 0.3, 0.13, 1, 'as floor_n')

sheet.write(os.path.join(HERE, 'vcp_floor.sch'))
symbol(os.path.join(HERE, 'vcp_floor.sym'), PORTS)
