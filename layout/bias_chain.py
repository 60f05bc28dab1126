import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, ground_ring, microns, read_params, snap

params_path = globals().get('params', 'cells/bias_chain.params')
out_path = globals().get('out', 'build/gds/bias_chain.gds')

RING = 2.0
TAP_INSET = 0.4
ROW_Y = 7.5
GAP = 1.0
WELL_GAP = 2.6
RISER = 0.34
RISER_PITCH = 0.9
TRACK = 0.5
WIDE_TRACK = 1.6
TRACK_SPACE = 0.5
PORTS = ['iref', 'vcc', 'bias', 'cas']

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0), 'pSD': (14, 0), 'MIM': (36, 0)}

# nets that carry the reference or supply current, drawn wide with via arrays
HEAVY = {'vcc', 'vss', 'w2', 'ref', 'rc', 'bias', 'hc'}

sizes = read_params(params_path)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('bias_chain')
drawing = Drawing(layout, top, LAYERS)
index = drawing.index
rect, vias, stack, label = drawing.rect, drawing.vias, drawing.stack, drawing.label


def size(instance, name):
    return sizes[(instance, name)]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


def boxes(cell, layer, x, y):
    found = []
    shapes = cell.begin_shapes_rec(index[layer])
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()).moved(pya.DVector(x, y)))
        shapes.next()
    return found


# pins: net, Metal2 pad (x1, y1, x2, y2), the riser's x inside it and the riser's widest width
pins = []


def pin(net, pad, riser_x, widest=1.5):
    rect('M2', *pad)
    pins.append((net, pad, riser_x, widest))


def m1_pad(net, x1, y1, x2, y2, riser_x, widest=1.5):
    rect('M1', x1, y1, x2, y2)
    vias('V1', x1, y1, x2, y2)
    pin(net, (x1, y1, x2, y2), riser_x, widest)


# a multi-finger MOS: sources to a Metal1 bar below, drains to a Metal2 bar across the
# fingers, gates joined by a poly bar above with contacts; returns the next free x
def mos(kind, name, x, drain, gate, source, wide=False):
    w, l, ng = microns(size(name, 'w')), microns(size(name, 'l')), int(float(size(name, 'ng')))
    cell = layout.create_cell(kind, 'SG13_dev', {'w': size(name, 'w'), 'l': size(name, 'l'), 'ng': ng})
    finger = w / ng
    y = ROW_Y
    place(cell, x, y)
    strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes(cell, 'M1', x, y)})
    polys = sorted({(round(b.left, 3), round(b.right, 3)) for b in boxes(cell, 'GatPoly', x, y)})
    sources, drains = strips[0::2], strips[1::2]
    left, right = strips[0][0], strips[-1][1]

    # sources
    bar = 2.4 if wide else 0.6
    source_top = y - 0.75
    for a, b in sources:
        rect('M1', a, source_top, b, y + 0.1)
    rect('M1', left - 1.5, source_top - bar, right + 0.2, source_top)

    # drains
    height = 1.2 if wide else 0.31
    middle = y + finger / 2
    for a, b in drains:
        centre = (a + b) / 2
        rect('M1', centre - 0.155, middle - height / 2, centre + 0.155, middle + height / 2)
        vias('V1', centre - 0.155, middle - height / 2, centre + 0.155, middle + height / 2)
    reach = 2.0 if wide else 1.4
    drain_bar = (drains[0][0] - 0.1, middle - height / 2, right + reach, middle + height / 2)

    # gates
    gate_low = y + finger + 0.18
    rect('GatPoly', polys[0][0], gate_low, polys[-1][1], gate_low + 0.4)
    for a, b in polys:
        centre = (a + b) / 2
        top.shapes(index['Cont']).insert(pya.DBox(snap(centre - 0.08), snap(gate_low + 0.12), snap(centre + 0.08), snap(gate_low + 0.28)))
    gate_right = right + (3.0 if wide else 2.2)
    rect('M1', polys[0][0] - 0.07, gate_low + 0.07, gate_right, gate_low + 0.33)
    gate_pad = (gate_right - 0.7, gate_low + 0.07 - 0.3, gate_right, gate_low + 0.33 + 0.3)

    # risers: source at the left end, drain and gate beyond the right end
    rect('M1', gate_pad[0], gate_pad[1], gate_pad[2], gate_pad[3])
    vias('V1', *gate_pad)
    pin(gate, gate_pad, gate_right - 0.35)
    pin(drain, drain_bar, right + 1.0 if not wide else right + 1.1)
    source_pad = (left - 1.5, source_top - bar, left - 0.1, source_top)
    vias('V1', *source_pad)
    pin(source, source_pad, left - 0.8)
    return {'left': left - 1.5, 'right': gate_right, 'cell': cell, 'x': x,
            'source_bar': (left - 1.5, source_top - bar, right + 0.2, source_top),
            'top': gate_low + 0.6, 'width': right - left}


# npn13G2: base strip below, collector strip above, emitter on the cell's Metal2
def npn(name, x, collector, base, emitter):
    cell = layout.create_cell('npn13G2', 'SG13_dev', {'Nx': int(float(size(name, 'Nx')))})
    outline = cell.dbbox()
    x0 = x - outline.left
    y0 = ROW_Y + 3.4
    place(cell, x0, y0)
    strips = sorted(boxes(cell, 'M1', x0, y0), key=lambda box: box.bottom)
    base_strip, collector_strip = strips[0], strips[-1]
    strap = boxes(cell, 'M2', x0, y0)[0]
    centre = strap.center().x
    base_riser, emitter_riser, collector_riser = centre - RISER_PITCH, centre, centre + RISER_PITCH
    # base led down and out below the substrate ring, collector up above it
    rect('M1', base_riser - 0.35, y0 + outline.bottom - 1.0, base_riser + 0.35, base_strip.top)
    m1_pad(base, base_riser - 0.35, y0 + outline.bottom - 1.0, base_riser + 0.35, y0 + outline.bottom - 0.3, base_riser, 0.5)
    rect('M1', collector_riser - 0.35, collector_strip.bottom, collector_riser + 0.35, y0 + outline.top + 1.0)
    m1_pad(collector, collector_riser - 0.35, y0 + outline.top + 0.3, collector_riser + 0.35, y0 + outline.top + 1.0, collector_riser, 0.5)
    if emitter == 'vss':
        # a grounded emitter goes straight down to the ring, so the reference sits on the
        # same ground as the cells and not behind the length of the vss track
        rect('M3', centre - 0.4, RING / 2 - 0.5, centre + 0.4, strap.top)
        vias('V2', centre - 0.4, strap.bottom, centre + 0.4, strap.top)
        stack(centre - 0.6, RING / 2 - 0.6, centre + 0.6, RING / 2 + 0.6, 'M1', 'M3')
    else:
        pin(emitter, (strap.left, strap.bottom, strap.right, strap.top), emitter_riser, 0.5)
    return {'left': x0 + outline.left, 'right': x0 + outline.right, 'top': y0 + outline.top + 1.0}


# rppd or rhigh standing: one end pad below, one above, risers to either side
def resistor(model, name, x, plus, minus):
    cell = layout.create_cell(model, 'SG13_dev', {'w': size(name, 'w'), 'l': size(name, 'l')})
    outline = cell.dbbox()
    x0 = x - outline.left + 0.8
    y0 = ROW_Y
    place(cell, x0, y0)
    low, high = sorted(boxes(cell, 'M1', x0, y0), key=lambda box: box.bottom)
    rect('M1', low.left, low.bottom - 0.6, low.right, low.top)
    m1_pad(plus, low.left - 0.8, low.bottom - 0.9, low.right, low.bottom - 0.3, low.left - 0.45, 0.6)
    rect('M1', high.left, high.bottom, high.right, high.top + 0.6)
    m1_pad(minus, high.left, high.top + 0.3, high.right + 0.8, high.top + 0.9, high.right + 0.45, 0.6)
    return {'left': low.left - 0.8, 'right': high.right + 0.8, 'top': high.top + 0.9, 'tall': model == 'rhigh'}


# sg13_lv pmos in an nwell of its own, tied to the source bar through ntaps under it, one
# at each end of a wide device so that every part of the active is near a tie
TAP = 1.4


def well(devices):
    tap = layout.create_cell('ntap1', 'SG13_dev', {'w': '%gu' % TAP, 'l': '%gu' % TAP})
    for device in devices:
        bar = device['source_bar']
        ends = [bar[0]] if bar[2] - bar[0] < 12.0 else [bar[0], bar[2] - TAP]
        for left in ends:
            place(tap, left, bar[1] - TAP - 0.1)
            rect('M1', left + 0.08, bar[1] - TAP, left + TAP - 0.08, bar[1] + 0.1)
    bottom = min(device['source_bar'][1] for device in devices) - TAP - 0.6
    rect('NWell', min(d['source_bar'][0] for d in devices) - 0.4, bottom,
         max(d['right'] for d in devices) - 1.2, max(d['top'] for d in devices) - 0.3)


# placement, left to right
x = RING + 1.2
used = []


def advance(part, gap=GAP):
    global x
    x = part['right'] + gap
    used.append(part)
    return part


advance(mos('nmos', 'mn1', x + 1.5, 'n1', 'n1', 'vss'))
advance(mos('nmos', 'mn2', x + 1.5, 'x', 'n1', 'vss'))
advance(npn('qd', x, 'iref', 'iref', 'n1'))
advance(npn('qn', x, 'g1', 'iref', 'x'), WELL_GAP)

# pmos on vcc share one well
group = []
for name, drain, gate, wide in (('mp1', 'g1', 'g1', False), ('mp2', 'w2', 'g1', True), ('mp3', 'w3', 'g1', False),
                                ('mpb1', 'gb', 'gb', False), ('mpk2', 'w2', 'gb', False), ('mpk3', 'w3', 'gb', False)):
    group.append(advance(mos('pmos', name, x + 2.6, drain, gate, 'vcc', wide), 0.6))
well(group)
x += WELL_GAP

# the group's sources joined on Metal1 and Metal2, so that the mirror's input and output
# devices see the same supply and no riser lies between them
strap = (group[0]['source_bar'][0], group[0]['source_bar'][3] - 0.6, group[-1]['source_bar'][2], group[0]['source_bar'][3])
rect('M1', *strap)
rect('M2', *strap)
vias('V1', *strap)

# cascodes and the second bias diode, each in a well tied to its own source
for name, drain, gate, source, wide in (('mp2c', 'ref', 'vpc', 'w2', True), ('mp3c', 'cas', 'vpc', 'w3', False),
                                        ('mpb2', 'vpc', 'vpc', 'gb', False)):
    part = advance(mos('pmos', name, x + 2.6, drain, gate, source, wide), WELL_GAP)
    well([part])

# cascode-base stack, reference and helper
for name, collector, base, emitter in (('qc1', 'cas', 'cas', 'c1'), ('qc2', 'c1', 'c1', 'vss'), ('qrc', 'ref', 'cas', 'rc'),
                                       ('qr1', 'rc', 'rb', 'vss'), ('qr2', 'rc', 'rb', 'vss'), ('qh', 'hc', 'ref', 'bias')):
    advance(npn(name, x, collector, base, emitter), 0.6)

# ballast, helper resistors and the cascode gate bias resistor
for model, name, plus, minus in (('rppd', 'rb1', 'bias', 'rb1'), ('rppd', 'rb2', 'rb1', 'rb2'), ('rppd', 'rb3', 'rb2', 'rb3'),
                                 ('rppd', 'rb4', 'rb3', 'rb'), ('rppd', 'rhc', 'vcc', 'hc'), ('rppd', 'rh', 'bias', 'vss'),
                                 ('rhigh', 'rs', 'vpc', 'vss')):
    advance(resistor(model, name, x, plus, minus), 0.6)

row_top = max(part['top'] for part in used if not part.get('tall')) + 1.0

# tracks, one a net, in order of first use from the top of the band down
nets = []
for net, pad, riser, widest in pins:
    if net not in nets:
        nets.append(net)
last = ['vcc', 'w2']
order = ['vss', 'bias', 'cas'] + [net for net in nets if net not in ['vss', 'bias', 'cas'] + last] + last
tracks = {}
y = row_top
for net in reversed(order):
    width = WIDE_TRACK if net in HEAVY else TRACK
    tracks[net] = (y, y + width)
    y += width + TRACK_SPACE
band_top = y

width = snap(max(x, RING + 50.0) + RING)

# capacitors over the band, right to left: top plate net, bottom plate net, left edge of the outline
cap_y = band_top + 1.5
caps = []
cap_x = width - RING - 1.0
for name, net, bottom in (('cb', 'bias', 'vss'), ('cc', 'cas', 'vss'), ('cm', 'rb', 'ref')):
    cell = layout.create_cell('cmim', 'SG13_dev', {'w': size(name, 'w'), 'l': size(name, 'l')})
    cap_x -= cell.dbbox().width()
    caps.append((cell, net, bottom, cap_x))
    cap_x -= 2.6

# the compensation capacitor's tracks reach under it
compensation = [caps[2][3] - 1.0, caps[2][3] + caps[2][0].dbbox().width() + 1.0]
reach = {'rb': compensation, 'ref': compensation}

for net, (low, high) in tracks.items():
    xs = [riser for name, pad, riser, widest in pins if name == net] + reach.get(net, [])
    left = min(xs) - 1.0
    right = max(xs) + 1.0
    if net in PORTS or net == 'vss':
        right = width - RING - 0.4
    if net == 'vss':
        left = RING - 1.0
    rect('M4', left, low, right, high)
    if net in PORTS:
        label('M4', net, right - 0.5, (low + high) / 2)

# risers from each pad to its track
for net, pad, riser, widest in pins:
    low, high = tracks[net]
    half = min(1.5 if net in HEAVY else RISER, widest) / 2
    left, right = max(riser - half, pad[0]), min(riser + half, pad[2])
    if right - left < RISER:
        left, right = riser - RISER / 2, riser + RISER / 2
    rect('M3', left, pad[1], right, high)
    rect('M2', left, pad[1], right, pad[3])
    vias('V2', left, pad[1], right, pad[3])
    vias('V3', left, low, right, high)

# vss track down to the ring
stack(RING - 1.0, tracks['vss'][0], RING - 0.2, tracks['vss'][1], 'M1', 'M4')
rect('M1', RING - 1.0, RING, RING - 0.2, tracks['vss'][1])

# bottom plates to their tracks on Metal5, top plates through an island on their tracks
for cell, net, bottom, cap_x in caps:
    outline = cell.dbbox()
    place(cell, cap_x - outline.left, cap_y - outline.bottom)
    plate = boxes(cell, 'M5', cap_x - outline.left, cap_y - outline.bottom)[0]
    top_plate = boxes(cell, 'TM1', cap_x - outline.left, cap_y - outline.bottom)[0]
    low, high = tracks[bottom]
    rect('M5', plate.left, low, plate.left + 2.0, plate.top)
    vias('V4', plate.left, low, plate.left + 2.0, high)
    low, high = tracks[net]
    island = (plate.right - 3.0, low - 0.2, plate.right, max(high + 0.2, low + 1.6))
    if net == 'bias':
        island = (plate.left + 3.0, low - 0.2, plate.left + 6.0, max(high + 0.2, low + 1.6))
    rect('M5', *island)
    vias('V4', island[0], low, island[2], high)
    vias('TV1', *island)
    rect('TM1', island[0], island[1], island[2], top_plate.bottom + 1.0)

height = snap(max(band_top, cap_y + 21.5) + RING)

ground_ring(layout, top, width, height, RING, TAP_INSET)
label('M1', 'vss', RING / 2, RING / 2)

os.makedirs(os.path.dirname(out_path) or '.', exist_ok=True)
layout.write(out_path)
print('bias_chain %.3f x %.3f um -> %s' % (width, height, out_path))
