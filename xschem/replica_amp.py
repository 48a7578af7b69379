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


def cmim(name, x, y, plus, minus, w, l, note=''):
    sheet.items.append(f'C {{{PR}/cap_cmim.sym}} {num(x)} {num(y)} 0 0 '
                       f'{{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
    sheet.wire(x, y - 30, x, y - 50, plus)
    sheet.label(x, y - 50, plus)
    sheet.wire(x, y + 30, x, y + 50, minus)
    sheet.label(x, y + 50, minus)
    if note:
        sheet.text(x - 40, y + 70, note)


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

# vbn hold below the range
# When vcp lies below what the replica can reach, the amplifier drives vbn to its ceiling, where the ring's
# tails sit deep in triode and the ring stops. A detector compares the replica's low level with vcp, and while
# the replica is far above vcp a buffer holds vbn at 3/5 of vdd, inside the range where a running ring keeps
# running with vcp at 0 V at every corner. It stays off while the replica regulates, and so never loads vbn
# there (ff_hot, code 31, Vc = vdd - 0.25 V needs vbn near 1.03 V).
y = section(4, 'unreached detector')
sheet.mos('pmos', 'mg5', 0, y, 'gsrc', 'pbias', 'vdd', 'vdd', 2, 1, 1, '5 uA, as mp9')
sheet.mos('pmos', 'mg1', pitch_x, y, 'unreached', 'vcp', 'gsrc', 'gsrc', 1, 0.5, 1,
          'a sixteenth of mg2: takes half the tail\nonly with rlow 70 to 120 mV above vcp')
sheet.mos('pmos', 'mg2', 2 * pitch_x, y, 'vss', 'rlow', 'gsrc', 'gsrc', 16, 0.5, 8, '')
sheet.mos('nmos', 'mg3', 3 * pitch_x, y, 'unreached', 'ibias', 'vss', 'vss', 0.5, 1, 1, '2.5 uA, half the tail')
sheet.mos('nmos', 'mg6', 4 * pitch_x, y, 'unreached_b', 'unreached', 'vss', 'vss', 1, 0.13, 1,
          'trips near vtn, under the\nhigh level of unreached')
sheet.mos('pmos', 'mg7', 5 * pitch_x, y, 'unreached_b', 'unreached', 'vdd', 'vdd', 0.3, 1, 1, 'weak')
sheet.mos('nmos', 'mg8', 6 * pitch_x, y, 'hold_on', 'unreached_b', 'vss', 'vss', 0.5, 0.13, 1, '')
sheet.mos('pmos', 'mg9', 7 * pitch_x, y, 'hold_on', 'unreached_b', 'vdd', 'vdd', 1, 0.13, 1, '')

y = section(5, 'vbn hold')
chain = ['vdd', 'hold1', 'vhold', 'hold3', 'hold4', 'vss']
for i in range(5):
    upper, lower = chain[i], chain[i + 1]
    sheet.mos('pmos', f'md{i + 1}', i * pitch_x, y, lower, lower, upper, upper, 0.3, 4, 1,
              'five equal diodes, bulk on source\nvhold at 3/5 vdd, nA' if i == 0 else 'as md1')
cmim('chold', 5 * pitch_x + 20, y, 'vhold', 'vss', '10u', '10u', '0.15 pF keeps vhold against\nthe pair\'s gate charge')
y += pitch_y
sheet.mos('nmos', 'mo1', 0, y, 'hold_mirror', 'vhold', 'holdtail', 'vss', 8, 0.5, 4, 'buffer pair')
sheet.mos('nmos', 'mo2', pitch_x, y, 'vbn', 'vbn', 'holdtail', 'vss', 8, 0.5, 4, 'as mo1, vbn fed back')
sheet.mos('pmos', 'mo3', 2 * pitch_x, y, 'hold_mirror', 'hold_mirror', 'vdd', 'vdd', 16, 0.5, 8, '')
sheet.mos('pmos', 'mo4', 3 * pitch_x, y, 'vbn', 'hold_mirror', 'vdd', 'vdd', 16, 0.5, 8, 'as mo3')
sheet.mos('nmos', 'mo5', 4 * pitch_x, y, 'holdtail', 'hold_on', 'holdsink', 'vss', 8, 0.13, 4, 'switch')
sheet.mos('nmos', 'mo6', 5 * pitch_x, y, 'holdsink', 'ibias', 'vss', 'vss', 32, 1, 8,
          '160 uA while on, five times\nthe amplifier\'s output')

# vbn pull-down
# The mirror of the detector: while the replica sits far below vcp, vbn is too high for the loads, which happens
# when vcp rises faster than the amplifier's 30 uA can bring vbn down. A 160 uA sink then takes vbn down until
# the replica is back within the offset, and the amplifier finishes the step.
y = section(7, 'vbn pull-down')
sheet.mos('pmos', 'mk5', 0, y, 'ksrc', 'pbias', 'vdd', 'vdd', 2, 1, 1, '5 uA, as mp9')
sheet.mos('pmos', 'mk1', pitch_x, y, 'overshoot', 'rlow', 'ksrc', 'ksrc', 1, 0.5, 1,
          'a sixteenth of mk2: takes half the tail\nonly with rlow 70 to 120 mV below vcp')
sheet.mos('pmos', 'mk2', 2 * pitch_x, y, 'vss', 'vcp', 'ksrc', 'ksrc', 16, 0.5, 8, '')
sheet.mos('nmos', 'mk3', 3 * pitch_x, y, 'overshoot', 'ibias', 'vss', 'vss', 0.5, 1, 1, '2.5 uA, half the tail')
sheet.mos('nmos', 'mk6', 4 * pitch_x, y, 'overshoot_b', 'overshoot', 'vss', 'vss', 1, 0.13, 1, 'as mg6')
sheet.mos('pmos', 'mk7', 5 * pitch_x, y, 'overshoot_b', 'overshoot', 'vdd', 'vdd', 0.3, 1, 1, 'weak')
sheet.mos('nmos', 'mk8', 6 * pitch_x, y, 'sink_on', 'overshoot_b', 'vss', 'vss', 0.5, 0.13, 1, '')
sheet.mos('pmos', 'mk9', 7 * pitch_x, y, 'sink_on', 'overshoot_b', 'vdd', 'vdd', 1, 0.13, 1, '')
y += pitch_y
sheet.mos('nmos', 'mk10', 0, y, 'vbn', 'sink_on', 'vbnsink', 'vss', 8, 0.13, 4, 'switch')
sheet.mos('nmos', 'mk11', pitch_x, y, 'vbnsink', 'ibias', 'vss', 'vss', 32, 1, 8, '160 uA while on')

# compensation
y = section(9, 'compensation')
cmim('cc', 20, y, 'vbn', 'vss', '56u', '56u',
     '4.7 pF, dominant pole of the replica loop\nand reservoir for the ring tail gates at enable')

sheet.write(os.path.join(HERE, 'replica_amp.sch'))
symbol(os.path.join(HERE, 'replica_amp.sym'), PORTS)
