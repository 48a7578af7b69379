"""Writes xschem/pin_buffer.sch and pin_buffer.sym."""
import os

from sheet import Sheet, symbol

HERE = os.path.dirname(os.path.abspath(__file__))

PINS = ['en'] + [f'code{k}' for k in range(5)]
TRUE = {'en': 'en_on', **{f'code{k}': f'on{k}' for k in range(5)}}
COMPLEMENT = {'en': 'en_off', **{f'code{k}': f'off{k}' for k in range(5)}}
PORTS = [(p, 'in') for p in PINS] + [('en_on', 'out'), ('en_off', 'out'), ('kick', 'out')] + \
        [(f'on{k}', 'out') for k in range(5)] + [(f'off{k}', 'out') for k in range(5)] + \
        [('vdd', 'inout'), ('vss', 'inout')]

# en drives the base tail pass gates as well, so its channel is wider
SIZE = {'en': dict(n1=2, p1=1, n2=2, p2=4), 'code': dict(n1=1, p1=0.5, n2=1, p2=2)}

sheet = Sheet()
sheet.ports(PORTS, -400, -600, pitch=25)
pitch_x, pitch_y = 400, 260

for row, pin in enumerate(PINS):
    size = SIZE['en' if pin == 'en' else 'code']
    y = row * pitch_y
    off, on = COMPLEMENT[pin], TRUE[pin]
    sheet.mos('nmos', f'n_{off}', 0, y, off, pin, 'vss', 'vss', size['n1'], 0.13, 1, 'drives the off line')
    sheet.mos('pmos', f'p_{off}', pitch_x, y, off, pin, 'vdd', 'vdd', size['p1'], 0.13, 1,
              'narrow: vsg 0.18 V with vdig 1.08 V')
    sheet.mos('nmos', f'n_{on}', 2 * pitch_x, y, on, off, 'vss', 'vss', size['n2'], 0.13, 1, 'drives the on line')
    sheet.mos('pmos', f'p_{on}', 3 * pitch_x, y, on, off, 'vdd', 'vdd', size['p2'], 0.13, 1, 'drives the on line')
    sheet.cpara(f'cw_{off}', 4 * pitch_x, y, off, 'vss', '2f', 'estimated wire load')
    sheet.cpara(f'cw_{on}', 4 * pitch_x + 200, y, on, 'vss', '2f')

# kick, en_off with its fall delayed
# The kick must outlast the rise of the ring's tail gate nets, or its imbalance is gone before the tails
# conduct. A starved inverter with a long pull-down sets the delay, and two plain inverters square the edge.
y = len(PINS) * pitch_y
sheet.mos('nmos', 'n_kick_slow', 0, y, 'kick_slow', 'en_on', 'vss', 'vss', 0.15, 4, 1, 'starved pull-down')
sheet.mos('pmos', 'p_kick_slow', pitch_x, y, 'kick_slow', 'en_on', 'vdd', 'vdd', 0.5, 0.13, 1, '')
sheet.cpara('cw_kick_slow', 2 * pitch_x, y, 'kick_slow', 'vss', '10f', 'sets the delay with the pull-down')
sheet.mos('nmos', 'n_kick_b', 3 * pitch_x, y, 'kick_b', 'kick_slow', 'vss', 'vss', 0.5, 0.13, 1, '')
sheet.mos('pmos', 'p_kick_b', 4 * pitch_x, y, 'kick_b', 'kick_slow', 'vdd', 'vdd', 1, 0.13, 1, '')
sheet.mos('nmos', 'n_kick', 5 * pitch_x, y, 'kick', 'kick_b', 'vss', 'vss', 0.5, 0.13, 1, '')
sheet.mos('pmos', 'p_kick', 6 * pitch_x, y, 'kick', 'kick_b', 'vdd', 'vdd', 1, 0.13, 1, '')
sheet.cpara('cw_kick', 7 * pitch_x, y, 'kick', 'vss', '2f', 'estimated wire load')

sheet.write(os.path.join(HERE, 'pin_buffer.sch'))
symbol(os.path.join(HERE, 'pin_buffer.sym'), PORTS)
