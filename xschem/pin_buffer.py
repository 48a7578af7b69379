"""Writes xschem/pin_buffer.sch and pin_buffer.sym."""
import os

from sheet import Sheet, symbol

HERE = os.path.dirname(os.path.abspath(__file__))

PINS = ['en'] + [f'code{k}' for k in range(5)]
TRUE = {'en': 'en_high', **{f'code{k}': f'on{k}' for k in range(5)}}
COMPLEMENT = {'en': 'en_low', **{f'code{k}': f'off{k}' for k in range(5)}}
PORTS = [(p, 'in') for p in PINS] + [('pwr_on', 'in'), ('ready', 'in')] + \
        [('en_on', 'out'), ('en_off', 'out'), ('kick', 'out')] + \
        [(f'on{k}', 'out') for k in range(5)] + [(f'off{k}', 'out') for k in range(5)] + \
        [('awake', 'out'), ('asleep', 'out'), ('vdd', 'inout'), ('vss', 'inout')]

SIZE = {'en': dict(n1=1, p1=0.5, n2=1, p2=2), 'code': dict(n1=1, p1=0.5, n2=1, p2=2)}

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

# sleep lines
# pwr_on low, or a vdig domain that is off, puts the macro to sleep
y = len(PINS) * pitch_y
sheet.mos('nmos', 'n_asleep', 0, y, 'asleep', 'pwr_on', 'vss', 'vss', 1, 0.13, 1, 'drives the asleep line')
sheet.mos('pmos', 'p_asleep', pitch_x, y, 'asleep', 'pwr_on', 'vdd', 'vdd', 0.5, 0.13, 1,
          'narrow: vsg 0.18 V with vdig 1.08 V')
sheet.mos('nmos', 'n_awake', 2 * pitch_x, y, 'awake', 'asleep', 'vss', 'vss', 1, 0.13, 1, 'drives the awake line')
sheet.mos('pmos', 'p_awake', 3 * pitch_x, y, 'awake', 'asleep', 'vdd', 'vdd', 2, 0.13, 1, 'drives the awake line')
sheet.cpara('cw_asleep', 4 * pitch_x, y, 'asleep', 'vss', '2f', 'estimated wire load')
sheet.cpara('cw_awake', 4 * pitch_x + 200, y, 'awake', 'vss', '2f')

# ring enable, en once the bias is ready
# en_on drives the base tail pass gates as well, so its channel is wider
y += pitch_y
sheet.mos('nmos', 'na_en', 0, y, 'en_off', 'en_high', 'en_mid', 'vss', 4, 0.13, 2, 'nand2, stacked pull-down')
sheet.mos('nmos', 'na_ready', pitch_x, y, 'en_mid', 'ready', 'vss', 'vss', 4, 0.13, 2, 'nand2, stacked pull-down')
sheet.mos('pmos', 'pa_en', 2 * pitch_x, y, 'en_off', 'en_high', 'vdd', 'vdd', 1, 0.13, 1, 'nand2')
sheet.mos('pmos', 'pa_ready', 3 * pitch_x, y, 'en_off', 'ready', 'vdd', 'vdd', 1, 0.13, 1, 'nand2')
sheet.mos('nmos', 'n_en_on', 4 * pitch_x, y, 'en_on', 'en_off', 'vss', 'vss', 2, 0.13, 1, 'drives the on line')
sheet.mos('pmos', 'p_en_on', 5 * pitch_x, y, 'en_on', 'en_off', 'vdd', 'vdd', 4, 0.13, 1, 'drives the on line')
sheet.cpara('cw_en_off', 6 * pitch_x, y, 'en_off', 'vss', '2f', 'estimated wire load')
sheet.cpara('cw_en_on', 6 * pitch_x + 200, y, 'en_on', 'vss', '2f')

# kick, en_off with its fall delayed, off in sleep
# The kick must outlast the rise of the ring's tail gate nets, or its imbalance is gone before the tails
# conduct. A starved inverter with a long pull-down sets the delay, and a nand with awake squares the edge.
y += pitch_y
sheet.mos('nmos', 'n_kick_slow', 0, y, 'kick_slow', 'en_on', 'vss', 'vss', 0.15, 4, 1, 'starved pull-down')
sheet.mos('pmos', 'p_kick_slow', pitch_x, y, 'kick_slow', 'en_on', 'vdd', 'vdd', 0.5, 0.13, 1, '')
sheet.cpara('cw_kick_slow', 2 * pitch_x, y, 'kick_slow', 'vss', '10f', 'sets the delay with the pull-down')
sheet.mos('nmos', 'na_kick', 3 * pitch_x, y, 'kick_b', 'kick_slow', 'kick_mid', 'vss', 1, 0.13, 1, 'nand2')
sheet.mos('nmos', 'na_kick_awake', 4 * pitch_x, y, 'kick_mid', 'awake', 'vss', 'vss', 1, 0.13, 1, 'nand2')
sheet.mos('pmos', 'pa_kick', 5 * pitch_x, y, 'kick_b', 'kick_slow', 'vdd', 'vdd', 1, 0.13, 1, 'nand2')
sheet.mos('pmos', 'pa_kick_awake', 6 * pitch_x, y, 'kick_b', 'awake', 'vdd', 'vdd', 1, 0.13, 1, 'nand2')
sheet.mos('nmos', 'n_kick', 7 * pitch_x, y, 'kick', 'kick_b', 'vss', 'vss', 0.5, 0.13, 1, '')
sheet.mos('pmos', 'p_kick', 8 * pitch_x, y, 'kick', 'kick_b', 'vdd', 'vdd', 1, 0.13, 1, '')
sheet.cpara('cw_kick', 9 * pitch_x, y, 'kick', 'vss', '2f', 'estimated wire load')

sheet.write(os.path.join(HERE, 'pin_buffer.sch'))
symbol(os.path.join(HERE, 'pin_buffer.sym'), PORTS)
