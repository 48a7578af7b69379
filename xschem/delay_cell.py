"""Writes xschem/delay_cell.sch and delay_cell.sym from sizes given as name=value (um)."""
import os
import sys

from sheet import Sheet, symbol

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [('inp', 'in'), ('inn', 'in'), ('outp', 'out'), ('outn', 'out'), ('vdd', 'inout'), ('vss', 'inout'),
         ('vcp', 'in')] + [(f'vcp{k}', 'in') for k in range(5)] + [('tailb', 'in')] + \
        [(f'tail{k}', 'in') for k in range(5)] + [(f'on{k}', 'in') for k in range(5)] + \
        [(f'off{k}', 'in') for k in range(5)] + [('kickp', 'in'), ('kickn', 'in')]

size = dict(wl=0.35, ll=0.25, n0=16, wt=4.0, lt=0.3, wp=12.6, lp=0.13, ngp=6, wk=0.5, ws=0.15, wsf=0.3, wsmin=0.3)
for arg in sys.argv[1:]:
    key, value = arg.split('=')
    if key not in size:
        sys.exit(f'unknown size {key}')
    size[key] = float(value)
n0 = int(size['n0'])
wl, ll, wt, lt = size['wl'], size['ll'], size['wt'], size['lt']

sheet = Sheet()
sheet.ports(PORTS, -400, -900, pitch=25)
pitch_x, pitch_y = 400, 260

# pair, base tail and base loads
x, y = 0, 0
sheet.mos('nmos', 'm1', x, y, 'outp', 'inp', 'tail', 'vss', size['wp'], size['lp'], int(size['ngp']),
          'pair, minimum length: least gate load on the stage before')
sheet.mos('nmos', 'm2', x + pitch_x, y, 'outn', 'inn', 'tail', 'vss', size['wp'], size['lp'], int(size['ngp']),
          'pair, minimum length: least gate load on the stage before')
sheet.mos('nmos', 'tb', x + 2 * pitch_x, y, 'tail', 'tailb', 'vss', 'vss', wt * n0, lt, n0,
          f'base tail, {n0} units of {wt:g}/{lt:g}, small vdsat\nat the crossing and at a 0.25 V low level')
for i, side in enumerate(('outp', 'outn')):
    s = side[-1]
    sheet.mos('pmos', f'lb{s}', x + (3 + 2 * i) * pitch_x, y, side, 'vcp', 'vdd', 'vdd', wl * n0, ll, n0,
              f'base load, {n0} units of {wl:g}/{ll:g},\nrange to span the corners')
    sheet.mos('pmos', f'db{s}', x + (4 + 2 * i) * pitch_x, y, side, side, 'vdd', 'vdd', wl * n0, ll, n0,
              'base diode load, same unit')

# start-up kick
y += pitch_y
sheet.mos('nmos', 'kp', x, y, 'outp', 'kickp', 'vss', 'vss', size['wk'], 0.13, 1, 'weak kick, 50 mV off balance')
sheet.mos('nmos', 'kn', x + pitch_x, y, 'outn', 'kickn', 'vss', 'vss', size['wk'], 0.13, 1, 'weak kick, 50 mV off balance')

# binary segments
for k in range(5):
    u = 2 ** k
    # The drawn diode-gate nets carry several fF of wire, so the switches of segments 0 and 1 keep
    # the width of segment 1 and their gates follow the output as closely as the wider segments' do.
    switch_fingers = max(1, round(size['ws'] * u / size['wsf']))
    switch_width = max(size['wsmin'], size['ws'] * u)
    y += pitch_y
    sheet.text(x - 300, y - 80, f'segment {k}', 0.4)
    sheet.mos('nmos', f't{k}', x, y, 'tail', f'tail{k}', 'vss', 'vss', wt * u, lt, u, f'{u} tail unit' + 's' * (u > 1))
    col = 1
    for side in ('outp', 'outn'):
        s = side[-1]
        g = f'g{s}{k}'
        sheet.mos('pmos', f'l{s}{k}', x + col * pitch_x, y, side, f'vcp{k}', 'vdd', 'vdd', wl * u, ll, u,
                  f'{u} load unit' + 's' * (u > 1) + f' on vcp{k}')
        sheet.mos('pmos', f'd{s}{k}', x + (col + 1) * pitch_x, y, side, g, 'vdd', 'vdd', wl * u, ll, u,
                  f'{u} diode load unit' + 's' * (u > 1))
        sheet.mos('pmos', f'sp{s}{k}', x + (col + 2) * pitch_x, y, g, f'off{k}', side, 'vdd', switch_width, 0.13,
                  switch_fingers, 'diode switch, w/l follows the segment from segment 1\nup so those diode gates lag alike; p-channel alone, since the\nlow level stays near Vc, where an n-channel one\nwould add drain capacitance and little conductance')
        sheet.mos('pmos', f'su{s}{k}', x + (col + 3) * pitch_x, y, g, f'on{k}', 'vdd', 'vdd', 0.15, 0.13, 1,
                  'parks the diode gate at vdd')
        col += 4

sheet.write(os.path.join(HERE, 'delay_cell.sch'))
symbol(os.path.join(HERE, 'delay_cell.sym'), PORTS)
