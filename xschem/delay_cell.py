"""Writes xschem/delay_cell.sch and delay_cell.sym from sizes given as name=value (um)."""
import os
import sys

from sheet import Sheet, symbol
from units import BASE_UNITS, TAIL_LENGTH, TAIL_WIDTH

HERE = os.path.dirname(os.path.abspath(__file__))

PORTS = [('inp', 'in'), ('inn', 'in'), ('outp', 'out'), ('outn', 'out'), ('vdd', 'inout'), ('vss', 'inout'),
         ('vcp', 'in')] + [(f'vcp{k}', 'in') for k in range(5)] + [('tailb', 'in')] + \
        [(f'tail{k}', 'in') for k in range(5)] + [(f'on{k}', 'in') for k in range(5)] + [('kickp', 'in'), ('kickn', 'in')]

size = dict(wl=0.3, ll=0.34, n0=BASE_UNITS, wt=TAIL_WIDTH, lt=TAIL_LENGTH, wp=12.6, lp=0.13, ngp=6, wk=0.5, ws=0.15)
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
    sheet.mos('pmos', f'lb{s}', x + (3 + i) * pitch_x, y, side, 'vcp', 'vdd', 'vdd', wl * n0, ll, n0,
              f'base load, {n0} units of {wl:g}/{ll:g}, the narrowest unit that\nstacks; its length sets code 16 at tt near 1.29 GHz')

# start-up kick
y += pitch_y
sheet.mos('nmos', 'kp', x, y, 'outp', 'kickp', 'vss', 'vss', size['wk'], 0.13, 1, 'weak kick, 50 mV off balance')
sheet.mos('nmos', 'kn', x + pitch_x, y, 'outn', 'kickn', 'vss', 'vss', size['wk'], 0.13, 1, 'weak kick, 50 mV off balance')

# The base units are drawn as one more segment whose switch is held on and whose parking device is held
# off, so that every unit of the trim carries the same switch, parking device and gate wiring. The diode
# switch is an n-channel device, because the low level of the output sits 0.25 to 0.56 V above vss, where a
# p-channel switch with its gate at vss and its body at vdd hardly conducts at the slow corners, and a diode
# gate that lags its drain there slowed the ring by a third.
groups = [('b', n0, 'vcp', 'vdd')] + [(k, 2 ** k, f'vcp{k}', f'on{k}') for k in range(5)]
for k, u, load_gate, switch_gate in groups:
    units = f'{u} unit' + 's' * (u > 1)
    y += pitch_y
    sheet.text(x - 300, y - 80, 'base' if k == 'b' else f'segment {k}', 0.4)
    if k != 'b':
        sheet.mos('nmos', f't{k}', x, y, 'tail', f'tail{k}', 'vss', 'vss', wt * u, lt, u, f'{units} of tail')
    col = 1
    for side in ('outp', 'outn'):
        s = side[-1]
        g = f'g{s}{k}'
        if k != 'b':
            sheet.mos('pmos', f'l{s}{k}', x + col * pitch_x, y, side, load_gate, 'vdd', 'vdd', wl * u, ll, u,
                      f'{units} of load on {load_gate}')
        sheet.mos('pmos', f'd{s}{k}', x + (col + 1) * pitch_x, y, side, g, 'vdd', 'vdd', wl * u, ll, u,
                  f'{units} of diode load')
        sheet.mos('nmos', f'sp{s}{k}', x + (col + 2) * pitch_x, y, g, switch_gate, side, 'vss', size['ws'] * u, 0.13, 1,
                  'diode switch, the same width a unit, one finger\nso that its diode-gate side is one strip')
        sheet.mos('pmos', f'su{s}{k}', x + (col + 3) * pitch_x, y, g, switch_gate, 'vdd', 'vdd', size['ws'] * u, 0.13,
                  -(-u // 8), 'parks the diode gate at vdd, the same width a unit')
        col += 4

sheet.write(os.path.join(HERE, 'delay_cell.sch'))
symbol(os.path.join(HERE, 'delay_cell.sym'), PORTS)
