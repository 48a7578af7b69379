"""Writes xschem/trim_gates.sch and trim_gates.sym, with the tail unit overrides wt=... and lt=... (um)."""
import math
import os
import sys

from sheet import PR, Sheet, num, symbol
from units import BASE_UNITS, tail_unit

HERE = os.path.dirname(os.path.abspath(__file__))
BITS = range(5)

PORTS = [('vcp', 'in'), ('vbn', 'in'), ('en_on', 'in'), ('en_off', 'in'), ('awake', 'in'), ('asleep', 'in')] + \
        [(f'on{k}', 'in') for k in BITS] + [(f'off{k}', 'in') for k in BITS] + \
        [('vcp_int', 'out')] + [(f'vcp{k}', 'out') for k in BITS] + [(f'rtail{k}', 'out') for k in BITS] + [('tailb', 'out')] + \
        [(f'ttail{k}', 'out') for k in BITS] + [('vdd', 'inout'), ('vss', 'inout')]

# finger widths in um. A bit k device has 2^k fingers, and a pass device has 3 more because the route to
# the core loads every bit alike.
VCP_PASS_N = 0.6
VCP_PASS_P = 0.3
VCP_PULLUP = 0.3
RTAIL_PASS = 0.6
RTAIL_PULLDOWN = 0.15
TTAIL_PASS = 1.2
TTAIL_PULLDOWN = 0.3
TAILB_FINGERS = 24
EXTRA = 3

# The ring's tail gate nets draw their charge from vbn when en rises, and more through the gate-drain overlap as
# the tails' drains fall by about 0.8 V once the ring starts. A balance capacitor on each switched tail net, of
# unit squares (2^k for bit k, one per base unit), returns that charge. Its bal line rises with the enable line
# while the pass gates open, and falls slowly after they have closed, into the pull-down. So the capacitor gives
# vbn its charge at a rise and takes none back at a fall, and an enable soon after a fall finds vbn settled.
# Its top plate starts at vss, so a square gives C (vdd - vbn). Squares of 1.15 times the earlier 2.3 um square
# left vbn 0.26 pC short at tt with vbn held (code 31, Vc 0.25 V below the supply); at 1.61 times vbn falls by at
# most 3.6% (ff_cold) and rises by at most 16% (ff_hot) after enable. The area follows the tail unit's gate
# area, and the side is rounded to 10 nm.
TAIL_WIDTH, TAIL_LENGTH = tail_unit(sys.argv[1:])
BALANCE_UNIT = round(2.3 * math.sqrt(1.61 * TAIL_WIDTH * TAIL_LENGTH / (2.0 * 0.3)), 2)
BALANCE_SIDE = f'{BALANCE_UNIT}u'

# bal drivers, a finger a unit
BAL_RISE_W = 1.0
BAL_FALL_W = 0.15
BAL_FALL_L = 1.0

sheet = Sheet()
sheet.ports(PORTS, -400, -1000, pitch=25)
pitch_x, pitch_y = 400, 260

for k in BITS:
    u = 2 ** k
    y = k * pitch_y
    half = max(1, u // 2)
    npass = u + EXTRA
    sheet.text(-300, y - 80, f'bit {k}', 0.4)

    # vcp_k is vcp while the bit is set, else vdd
    sheet.mos('nmos', f'vcp_n{k}', 0, y, f'vcp{k}', f'on{k}', 'vcp_int', 'vss', VCP_PASS_N * npass, 0.13, npass,
              'passes vcp, carries the low end')
    sheet.mos('pmos', f'vcp_p{k}', pitch_x, y, f'vcp{k}', f'off{k}', 'vcp_int', 'vdd', VCP_PASS_P * u, 0.13, u,
              'helps near vcp 0.6 V')
    sheet.mos('pmos', f'vcp_up{k}', 2 * pitch_x, y, f'vcp{k}', f'on{k}', 'vdd', 'vdd', VCP_PULLUP * half, 0.13,
              half, 'pull-up, full vsg')

    # rtail_k is vbn while the bit is set, else vss
    sheet.mos('nmos', f'rt_n{k}', 3 * pitch_x, y, f'rtail{k}', f'on{k}', 'vbn', 'vss', RTAIL_PASS * npass, 0.13,
              npass, 'pass, 2^k tail units and the route')
    sheet.mos('pmos', f'rt_p{k}', 4 * pitch_x, y, f'rtail{k}', f'off{k}', 'vbn', 'vbn', RTAIL_PASS * npass, 0.13,
              npass, 'well on vbn, no body effect')
    sheet.mos('nmos', f'rt_dn{k}', 5 * pitch_x, y, f'rtail{k}', f'off{k}', 'vss', 'vss', RTAIL_PULLDOWN * u, 0.13,
              u, 'pull-down')

    # ring enable of bit k
    sheet.mos('nmos', f'na_a{k}', 6 * pitch_x, y, f'ring_off{k}', f'on{k}', f'nand_mid{k}', 'vss', 1, 0.13, 1, 'nand2')
    sheet.mos('nmos', f'na_b{k}', 7 * pitch_x, y, f'nand_mid{k}', 'en_on', 'vss', 'vss', 1, 0.13, 1, 'nand2')
    sheet.mos('pmos', f'na_pa{k}', 8 * pitch_x, y, f'ring_off{k}', f'on{k}', 'vdd', 'vdd', 1, 0.13, 1, 'nand2')
    sheet.mos('pmos', f'na_pb{k}', 9 * pitch_x, y, f'ring_off{k}', 'en_on', 'vdd', 'vdd', 1, 0.13, 1, 'nand2')
    sheet.mos('nmos', f'iv_n{k}', 10 * pitch_x, y, f'ring_on{k}', f'ring_off{k}', 'vss', 'vss', 1, 0.13, 1, 'drives the pass gates')
    sheet.mos('pmos', f'iv_p{k}', 11 * pitch_x, y, f'ring_on{k}', f'ring_off{k}', 'vdd', 'vdd', 2, 0.13, 1, 'drives the pass gates')

    # ttail_k is vbn while the bit is set and en is high, else vss
    sheet.mos('nmos', f'tt_n{k}', 12 * pitch_x, y, f'ttail{k}', f'ring_on{k}', 'vbn', 'vss', TTAIL_PASS * npass, 0.13,
              npass, 'pass, 4 x 2^k tail units and the route')
    sheet.mos('pmos', f'tt_p{k}', 13 * pitch_x, y, f'ttail{k}', f'ring_off{k}', 'vbn', 'vbn', TTAIL_PASS * npass, 0.13,
              npass, 'well on vbn, no body effect')
    sheet.mos('nmos', f'tt_dn{k}', 14 * pitch_x, y, f'ttail{k}', f'ring_off{k}', 'vss', 'vss', TTAIL_PULLDOWN * u, 0.13,
              u, 'pull-down')

    # charge balance of the ring tail units at enable
    sheet.mos('nmos', f'bl_n{k}', 16 * pitch_x, y, f'bal{k}', f'ring_off{k}', 'vss', 'vss', BAL_FALL_W * u, BAL_FALL_L,
              u, 'slow fall')
    sheet.mos('pmos', f'bl_p{k}', 17 * pitch_x, y, f'bal{k}', f'ring_off{k}', 'vdd', 'vdd', BAL_RISE_W * u, 0.13, u,
              'rises with ring_on')
    sheet.cmim(f'cbal{k}', 15 * pitch_x, y - 120, f'ttail{k}', f'bal{k}', BALANCE_SIDE, BALANCE_SIDE, u)

    # local wire loads
    for i, net in enumerate((f'vcp{k}', f'rtail{k}', f'ttail{k}', f'ring_on{k}', f'ring_off{k}', f'bal{k}')):
        sheet.cpara(f'cw_{net}', (15 + i) * pitch_x - 200 * i, y, net, 'vss', '2f' if i < 3 else '1f',
                    'estimated wire load' if i == 0 else '')

# ring base tail, vbn while en is high
y = 5 * pitch_y
sheet.text(-300, y - 80, 'base tail', 0.4)
sheet.mos('nmos', 'tb_n', 0, y, 'tailb', 'en_on', 'vbn', 'vss', TTAIL_PASS * TAILB_FINGERS, 0.13, TAILB_FINGERS,
          'pass, 4 x 20 tail units and the route')
sheet.mos('pmos', 'tb_p', pitch_x, y, 'tailb', 'en_off', 'vbn', 'vbn', TTAIL_PASS * TAILB_FINGERS, 0.13,
          TAILB_FINGERS, 'well on vbn, no body effect')
sheet.mos('nmos', 'tb_dn', 2 * pitch_x, y, 'tailb', 'en_off', 'vss', 'vss', TTAIL_PULLDOWN * TAILB_FINGERS, 0.13,
          TAILB_FINGERS, 'pull-down')
sheet.cpara('cw_tailb', 3 * pitch_x, y, 'tailb', 'vss', '2f', 'estimated wire load')
sheet.mos('nmos', 'bl_nb', 5 * pitch_x, y, 'balb', 'en_off', 'vss', 'vss', BAL_FALL_W * BASE_UNITS, BAL_FALL_L,
          BASE_UNITS, 'slow fall')
sheet.mos('pmos', 'bl_pb', 6 * pitch_x, y, 'balb', 'en_off', 'vdd', 'vdd', BAL_RISE_W * BASE_UNITS, 0.13, BASE_UNITS,
          'rises with en_on')
sheet.cmim('cbalb', 4 * pitch_x, y, 'tailb', 'balb', BALANCE_SIDE, BALANCE_SIDE, BASE_UNITS,
           note='charge balance of the base tails')
sheet.cpara('cw_balb', 7 * pitch_x, y, 'balb', 'vss', '1f')

# vcp pin, cut off in sleep
# Every load gate sits on vcp_int. In sleep it is held at vss, where the loads' gate current and the parked
# lines' leakage stay inside the macro, and only this switch's leakage reaches the loop filter.
y = 6 * pitch_y
sheet.text(-300, y - 80, 'vcp pin', 0.4)
sheet.mos('nmos', 'pin_n', 0, y, 'vcp_int', 'awake', 'vcp', 'vss', 2, 0.13, 1, 'passes vcp, carries the low end')
sheet.mos('pmos', 'pin_p', pitch_x, y, 'vcp_int', 'asleep', 'vcp', 'vdd', 2, 0.13, 1, 'passes vcp near vdd')
sheet.mos('nmos', 'pin_park', 2 * pitch_x, y, 'vcp_int', 'asleep', 'vss', 'vss', 0.5, 0.13, 1, 'holds vcp_int in sleep')
sheet.cpara('cw_vcp_int', 3 * pitch_x, y, 'vcp_int', 'vss', '2f', 'estimated wire load')

sheet.write(os.path.join(HERE, 'trim_gates.sch'))
symbol(os.path.join(HERE, 'trim_gates.sym'), PORTS)
