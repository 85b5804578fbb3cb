# OTA core layout

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [str(KIT), str(KIT / 'pycell4klayout-api/source/python')]

import klayout.db as db

# Give the PCell library a temporary folder of its own: it writes and deletes fixed file names
# there, so two builds at once would collide.
tempfile.tempdir = tempfile.mkdtemp(prefix='ota_pcells_')
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402, F401, registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / 'build/gds/ota.gds'

ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
M3_TEXT = (30, 25)
PORTS = ['vdd', 'vss', 'inp', 'inn', 'outp', 'outn', 'vbn', 'vbp', 'vcmfb']

# measure bars from the Activ edge
POLY_BAR = (0.18, 0.54)
CONT_BAR = (0.30, 0.46)
M1_BAR = (0.25, 0.51)
BAR_REACH = 0.54

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('ota')
variants = {}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, 'SG13_dev', params).cell_index()
    top.insert(db.CellInstArray(variants[key], db.Trans(db.Point(um(x), um(y)))))


def size(value):
    return f'{round(value, 4):g}u'


class Row:
    """One row of fingers at a common length and finger width, with its straps."""

    def __init__(self, kind, length, finger, y0, tracks, bars):
        self.kind, self.length, self.finger, self.y0 = kind, length, finger, y0
        self.pitch = length + 0.38
        self.tracks = tracks  # net: (height above the Activ edge, width)
        self.bars = bars  # gate net: 'bottom' or 'top'
        self.columns = []  # (x of the column's left edge, net, spare)
        self.fingers = []  # (gate centre, net)

    def bar_y(self, side, span):
        inner, outer = span
        if side == 'bottom':
            return self.y0 - outer, self.y0 - inner
        return self.y0 + self.finger + inner, self.y0 + self.finger + outer

    def chain(self, x0, start, segments):
        """Abut one PCell for each segment (fingers, gate net, the net across from start) on shared columns."""
        x, net = x0, start
        if not any(abs(x - c) < 1e-6 for c, _, _ in self.columns):
            self.columns.append((x, net, False))
        for count, gate, other in segments:
            place(self.kind, {'w': size(self.finger * count), 'l': size(self.length), 'ng': str(count)}, x, self.y0)
            first = net
            for _ in range(count):
                self.fingers.append((x + 0.34 + self.length / 2, gate))
                x += self.pitch
                net = other if net == first else first
                self.columns.append((x, net, False))
        return x, net

    def dummy(self, x0, supply, side, shared=None, reach=None):
        """Two fingers tied to the supply; shared names the column on the row's end, reach extends the comb to a tie."""
        place(self.kind, {'w': size(self.finger * 2), 'l': size(self.length), 'ng': '2'}, x0, self.y0)
        own = [i for i in range(3) if i != shared]
        for i in own:
            self.columns.append((x0 + i * self.pitch, supply, True))
        left, right = x0 + own[0] * self.pitch + 0.07, x0 + own[-1] * self.pitch + 0.23
        gates = [x0 + 0.34 + self.length / 2 + i * self.pitch for i in range(2)]
        contacted = [g for g in gates if g - 0.13 >= left and g + 0.13 <= right]
        low, high = self.bar_y(side, POLY_BAR)
        half = max(self.length / 2, 0.15)
        box(POLY, gates[0] - half, low, gates[1] + half, high)
        low, high = self.bar_y(side, CONT_BAR)
        for g in contacted:
            box(CONT, g - 0.08, low, g + 0.08, high)
        low, high = self.bar_y(side, M1_BAR)
        box(M1, left, low, right, high)
        edge = self.y0 if side == 'bottom' else self.y0 + self.finger
        end = reach if reach is not None else (low if side == 'bottom' else high)
        for i in own:
            box(M1, x0 + i * self.pitch + 0.07, edge, x0 + i * self.pitch + 0.23, end)

    def finish(self, wires):
        """Draw the tracks, the column vias and the gate bars; list the straps for the spines."""
        for net, (height, width) in self.tracks.items():
            xs = [x + 0.15 for x, n, _ in self.columns if n == net]
            y = self.y0 + height
            for x in xs:
                box(M1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                square(VIA1, x, y, 0.19)
            box(M2, min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)
            wires.append(Wire(net, M2, min(xs) - 0.2, max(xs) + 0.2, y - width / 2, y + width / 2))
        for x, net, spare in self.columns:
            if net not in self.tracks and not spare:
                raise SystemExit(f'no track for {net} in the row at y={self.y0}')

        for net, side in self.bars.items():
            gates = [g for g, n in self.fingers if n == net]
            runs, run = [], [gates[0]]
            for g in gates[1:]:
                if abs(g - run[-1] - self.pitch) < 1e-6:
                    run.append(g)
                else:
                    runs.append(run)
                    run = [g]
            runs.append(run)
            half = max(self.length / 2, 0.15)
            low, high = self.bar_y(side, POLY_BAR)
            for run in runs:
                box(POLY, run[0] - half, low, run[-1] + half, high)
            low, high = self.bar_y(side, CONT_BAR)
            for g in gates:
                box(CONT, g - 0.08, low, g + 0.08, high)
            low, high = self.bar_y(side, M1_BAR)
            box(M1, gates[0] - 0.13, low, gates[-1] + 0.13, high)
            wires.append(Wire(net, M1, gates[0] - 0.13, gates[-1] + 0.13, low, high))


class Wire:
    def __init__(self, net, layer, x1, x2, y1, y2):
        self.net, self.layer, self.x1, self.x2, self.y1, self.y2 = net, layer, x1, x2, y1, y2


def tie(name, x1, x2, y, net, wires):
    """A substrate or well tie strip 1 um high, listed for the spines."""
    place(name, {'w': size(x2 - x1), 'l': '1u'}, x1, y)
    wires.append(Wire(net, M1, x1 + 0.08, x2 - 0.08, y + 0.03, y + 0.97))


def flipped(tracks, finger, k):
    """The track order of every second row upside down, so that facing rows meet on the same output."""
    if k % 2 == 0:
        return tracks
    return {net: (round(finger - height, 3), width) for net, (height, width) in tracks.items()}


wires = []
print('ota: placing devices')

# stack the rows
S0 = 0.0
TAIL_Y = S0 + 1.0 + 0.5 + BAR_REACH
S1 = TAIL_Y + 10.0 + BAR_REACH + 0.5
PAIR_Y = [S1 + 1.0 + 0.5 + BAR_REACH]
PAIR_Y.append(PAIR_Y[0] + 8.8 + 2 * BAR_REACH + 0.4)
S2 = PAIR_Y[1] + 8.8 + BAR_REACH + 0.5
NEUTRAL_Y = S2 + 1.0 + 0.5 + BAR_REACH
S3 = NEUTRAL_Y + 8.8 + BAR_REACH + 0.5
WELL_Y = S3 + 1.0 + 0.74
N0 = WELL_Y + 0.5
LOAD_PITCH = 5.0 + 2 * BAR_REACH + 0.4
LOAD_Y = [N0 + 1.0 + 1.0 + BAR_REACH + LOAD_PITCH * k for k in range(4)]
N1 = LOAD_Y[3] + 5.0 + BAR_REACH + 1.0
LOAD_Y += [N1 + 1.0 + 1.0 + BAR_REACH + LOAD_PITCH * k for k in range(4)]
N2 = LOAD_Y[7] + 5.0 + BAR_REACH + 1.0
WELL_TOP = N2 + 1.5

# draw the tail beside the pair
tail = Row('nmos', 1.0, 10.0, TAIL_Y, {'vss': (3.3, 1.0), 'tail': (6.7, 1.0)}, {'vbn': 'bottom'})
x0 = -(60 * tail.pitch + 0.30) / 2
end, _ = tail.chain(x0, 'vss', [(60, 'vbn', 'tail')])
tail.dummy(x0 - 2 * tail.pitch, 'vss', 'bottom', shared=2)
tail.dummy(end, 'vss', 'bottom', shared=0)

# draw the input pair
# Each row is one diffusion of drain blocks from alternating sides, joined by source fingers on a
# shared tail column. The upper row swaps the sides so that both centroids fall on the centre; its
# source units differ by one finger from the lower row's because 15 is odd.
SIDE = {'p': ('inp', 'xp', 'outn'), 'n': ('inn', 'xn', 'outp')}
BLOCKS = [24, 22, 22, 22, 22, 22, 22, 24]
pair_tracks = {'outn': (0.5, 0.3), 'xp': (2.64, 0.6), 'tail': (4.4, 1.0), 'xn': (6.16, 0.6), 'outp': (8.3, 0.3)}
pair_rows = []
for k, (y0, first) in enumerate(zip(PAIR_Y, 'np')):
    other = 'p' if first == 'n' else 'n'
    row = Row('nmos', 0.15, 8.8, y0, flipped(pair_tracks, 8.8, k), {'inp': 'bottom', 'inn': 'top'})
    gate, mid, _ = SIDE[first]
    segments = [(1, gate, mid)]
    for i, fingers in enumerate(BLOCKS):
        side = first if i % 2 == 0 else other
        gate, mid, drain = SIDE[side]
        if i:
            segments += [(1, SIDE[previous][0], 'tail'), (1, gate, mid)]
        segments.append((fingers, gate, drain))
        previous = side
    x0 = -(195 * row.pitch + 0.30) / 2
    end, _ = row.chain(x0, 'tail', segments)
    pair_rows.append((row, x0, end))

# comb pair dummies into the ties
for (row, x0, end), side, reach in zip(pair_rows, ['bottom', 'top'], [S1 + 0.92, S2 + 0.08]):
    width = 2 * row.pitch + 0.30
    row.dummy(x0 - 0.21 - width, 'vss', side, reach=reach)
    row.dummy(end + 0.30 + 0.21, 'vss', side, reach=reach)

# draw the neutralizers, xnp around xnn
neutral = Row('nmos', 0.15, 8.8, NEUTRAL_Y, {'inp': (2.9, 0.6), 'inn': (5.9, 0.6)}, {'outp': 'bottom', 'outn': 'top'})
widths = [45 * neutral.pitch + 0.30, 90 * neutral.pitch + 0.30, 45 * neutral.pitch + 0.30]
x = -(sum(widths) + 2 * 0.21) / 2
neutral_x0 = x
for count, gate, net, width in zip([45, 90, 45], ['outp', 'outn', 'outp'], ['inp', 'inn', 'inp'], widths):
    neutral.chain(x, net, [(count, gate, net)])
    x += width + 0.21
width = 2 * neutral.pitch + 0.30
neutral.dummy(neutral_x0 - 0.21 - width, 'vss', 'bottom', reach=S2 + 0.92)
neutral.dummy(x, 'vss', 'bottom', reach=S2 + 0.92)

# draw the loads
# Each block is one source, twelve drain and one source finger on vdd at both ends, in rows that
# read the same from either end and mirror top to bottom. A composite's 45 source fingers are one
# more than its 22 blocks hold, so rows 3 and 4 end in half blocks with a midpoint column at the edge.
LOAD = {'fp': ('vbp', 'yfp', 'outp'), 'fn': ('vbp', 'yfn', 'outn'),
        'cp': ('vcmfb', 'ycp', 'outp'), 'cn': ('vcmfb', 'ycn', 'outn')}
ORDER = ['fp', 'fn', 'cp', 'cn']
HALVES = {3: ('fp', 'fn'), 4: ('cn', 'cp')}
load_tracks = {'outp': (0.35, 0.3), 'yfp': (1.25, 0.3), 'ycp': (1.9, 0.3), 'vdd': (2.5, 0.38),
               'ycn': (3.1, 0.3), 'yfn': (3.75, 0.3), 'outn': (4.65, 0.3)}
load_rows = []
for r, y0 in enumerate(LOAD_Y):
    shift = min(r, 7 - r)
    names = [ORDER[(c + shift) % 4] for c in range(5)]
    names = names + [ORDER[(shift + 2) % 4]] + names[::-1]
    row = Row('pmos', 0.3, 5.0, y0, flipped(load_tracks, 5.0, r + (r >= 4)), {'vbp': 'bottom', 'vcmfb': 'top'})
    segments = []
    for name in names:
        gate, mid, drain = LOAD[name]
        segments += [(1, gate, mid), (12, gate, drain), (1, gate, 'vdd')]
    x0 = -(154 * row.pitch + 0.30) / 2
    if r in HALVES:
        left, right = HALVES[r]
        gate, mid, drain = LOAD[left]
        start = x0 - 7 * row.pitch
        row.chain(start, mid, [(6, gate, drain), (1, gate, 'vdd')])
        end, _ = row.chain(x0, 'vdd', segments)
        gate, mid, drain = LOAD[right]
        end, _ = row.chain(end, 'vdd', [(1, gate, mid), (6, gate, drain)])
        width = 2 * row.pitch + 0.30
        row.dummy(start - 0.21 - width, 'vdd', 'bottom')
        row.dummy(end + 0.30 + 0.21, 'vdd', 'bottom')
    else:
        end, _ = row.chain(x0, 'vdd', segments)
        row.dummy(x0 - 2 * row.pitch, 'vdd', 'bottom', shared=2)
        row.dummy(end, 'vdd', 'bottom', shared=0)
    load_rows.append(row)

print(f'ota: {len(variants)} PCell variants, {top.child_instances()} instances')

# strap the rows
for row in [tail, pair_rows[0][0], pair_rows[1][0], neutral] + load_rows:
    row.finish(wires)

# tie the substrate and the well
for y in (S0, S1, S2, S3):
    tie('ptap1', -55.0, 55.0, y, 'vss', wires)
for y in (N0, N1, N2):
    tie('ntap1', -59.0, 59.0, y, 'vdd', wires)
box(NWELL, -60.0, WELL_Y, 60.0, WELL_TOP)

# join the rows with Metal3 spines
SPINES = [('outp', -1, 0.5), ('outn', 1, 0.5), ('inp', -2, 0.5), ('inn', 2, 0.5), ('xp', -3, 0.5), ('xn', 3, 0.5),
          ('yfp', -4, 0.5), ('yfn', 4, 0.5), ('ycp', -5, 0.5), ('ycn', 5, 0.5), ('tail', -6, 0.6), ('tail', 6, 0.6),
          ('vss', -7, 0.6), ('vss', 7, 0.6), ('vdd', -8, 0.6), ('vdd', 8, 0.6), ('vbp', -9, 0.5), ('vcmfb', 9, 0.5),
          ('vbn', 0, 0.5)]
labelled = set()
for net, x, width in SPINES:
    ys = []
    for wire in wires:
        if wire.net != net or not wire.x1 <= x - width / 2 or not x + width / 2 <= wire.x2:
            continue
        y = (wire.y1 + wire.y2) / 2
        if wire.layer == M1:
            square(VIA1, x, y, 0.19)
            box(M2, x - 0.19, y - 0.195, x + 0.19, y + 0.195)
        square(VIA2, x, y, 0.19)
        ys.append(y)
    if not ys:
        raise SystemExit(f'spine {net} at x={x} meets nothing')
    box(M3, x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
    if net in PORTS and net not in labelled:
        top.shapes(layout.layer(*M3_TEXT)).insert(db.Text(net, db.Trans(db.Point(um(x), um((min(ys) + max(ys)) / 2)))))
        labelled.add(net)
missing = set(PORTS) - labelled
if missing:
    raise SystemExit(f'unlabelled ports: {sorted(missing)}')

# write the cell
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
bbox = top.dbbox()
print(f'ota: wrote {OUT.relative_to(ROOT)}, {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2')
