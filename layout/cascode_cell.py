import math
import os

import pya

params_path = globals().get('params', 'cells/cascode_cell.params')
out_path = globals().get('out', 'build/gds/cascode_cell.gds')

GRID = 0.005
RING = 2.0
TAP_INSET = 0.4
HOUT = 3.6
HIN = 4.0

LAYERS = {
    'Activ': (1, 0), 'pSD': (14, 0), 'Cont': (6, 0),
    'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0),
    'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0),
    'TV1': (125, 0), 'TM1': (126, 0), 'TV2': (133, 0), 'TM2': (134, 0),
    'MIM': (36, 0),
}
TEXT_LAYERS = {'M1': (8, 25), 'M2': (10, 25), 'TM2': (134, 25)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
CUTS = ['V1', 'V2', 'V3', 'V4', 'TV1', 'TV2']

# via size, space, metal margin
CUT_RULES = {
    'V1': (0.19, 0.29, 0.06), 'V2': (0.19, 0.29, 0.06),
    'V3': (0.19, 0.29, 0.06), 'V4': (0.19, 0.29, 0.06),
    'TV1': (0.42, 0.42, 0.42), 'TV2': (0.9, 1.06, 0.5),
}

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3}


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]] * 1e6
    return float(text) * 1e6


def read_params(path):
    table = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith('#'):
                continue
            instance, name, value = words[:3]
            table[(instance.lower(), name)] = value
    return table


sizes = read_params(params_path)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('cascode_cell')
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def vias(cut, x1, y1, x2, y2):
    size, space, margin = CUT_RULES[cut]
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin + space) / pitch + 1e-6)
    rows = int((y2 - y1 - 2 * margin + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError('no room for %s in %.3f x %.3f' % (cut, x2 - x1, y2 - y1))
    x0 = snap(x1 + (x2 - x1 - columns * pitch + space) / 2)
    y0 = snap(y1 + (y2 - y1 - rows * pitch + space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            top.shapes(index[cut]).insert(pya.DBox(x, y, x + size, y + size))


def stack(x1, y1, x2, y2, bottom, upper, cuts=True):
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        rect(METALS[level], x1, y1, x2, y2)
    if cuts:
        for level in range(low, high):
            vias(CUTS[level], x1, y1, x2, y2)


def label(layer, text, x, y):
    spec = TEXT_LAYERS[layer]
    top.shapes(layout.layer(*spec)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def device(name, parameters):
    return layout.create_cell(name, 'SG13_dev', parameters)


def place(cell, x, y, rotation=None):
    trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
    if rotation is not None:
        trans = trans * rotation
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def layer_box(cell, layer, trans=None):
    box = cell.dbbox_per_layer(index[layer])
    return box.transformed(trans) if trans is not None else box


def terminals(cell, trans):
    found = []
    shapes = cell.shapes(index['M1'])
    for shape in shapes.each():
        found.append(shape.dbbox().transformed(trans))
    return found


def size(instance, name):
    return sizes[(instance, name)]


# devices
q1 = device('npn13G2', {'Nx': int(size('q1', 'Nx'))})
q2 = device('npn13G2', {'Nx': int(size('q2', 'Nx'))})
c1 = device('cmim', {'w': size('c1', 'w'), 'l': size('c1', 'l')})
c2 = device('cmim', {'w': size('c2', 'w'), 'l': size('c2', 'l')})
c3 = device('cmim', {'w': size('c3', 'w'), 'l': size('c3', 'l')})
c4 = device('cmim', {'w': size('c4', 'w'), 'l': size('c4', 'l')})
r1 = device('rppd', {'w': size('r1', 'w'), 'l': size('r1', 'l')})
r2 = device('rppd', {'w': size('r2', 'w'), 'l': size('r2', 'l')})
r3 = device('rsil', {'w': size('r3', 'w'), 'l': size('r3', 'l')})
r4 = device('rppd', {'w': size('r4', 'w'), 'l': size('r4', 'l')})

# npn geometry, relative to the first emitter
q1_span = 1.85 * (int(size('q1', 'Nx')) - 1)
q2_span = 1.85 * (int(size('q2', 'Nx')) - 1)
q_psd = layer_box(q1, 'pSD')
q2_psd = layer_box(q2, 'pSD')

# c1 at the left
c1_w, c1_l = microns(size('c1', 'w')), microns(size('c1', 'l'))
c1_x = RING + 1.2
c1_y = RING + 1.2
c1_trans = place(c1, c1_x, c1_y)
c1_m5 = layer_box(c1, 'M5', c1_trans)
c1_tm1 = layer_box(c1, 'TM1', c1_trans)

# channel between c1 and the transistors
channel_x = c1_m5.right
r2_box = r2.dbbox()
q_left = snap(channel_x + 0.1 - r2_box.left + r2_box.width() + 0.35)
q_x = q_left - q_psd.left
q1_y = RING - TAP_INSET + 0.22 - layer_box(q1, 'Activ').bottom
q2_y = q1_y + q_psd.top - q2_psd.bottom
q1_trans = place(q1, q_x, q1_y)
q2_trans = place(q2, q_x, q2_y)
q_right = q_x + max(q_psd.right, q2_psd.right)
strap_left = q_x - 0.925
strap_right = q_x + max(q1_span, q2_span) + 0.925

# q1 emitter to ground plane
plane_top = q1_y + 0.77

# mid: q1 collector to q2 emitter
vias('V1', q_x - 0.925, q1_y + 1.02, q_x + q1_span + 0.925, q1_y + 1.46)
rect('M2', strap_left, q1_y + 1.03, strap_right, q2_y + 0.77)
label('M2', 'mid', q_x + q1_span / 2, q1_y + 3.5)

# out: q2 collector up to TopMetal2
out_bottom = q2_y + 1.03
vias('V1', q_x - 0.925, q2_y + 1.02, q_x + q2_span + 0.925, q2_y + 1.46)
stack(strap_left, out_bottom, q_x + q2_span + 0.925, out_bottom + 2.4, 'M2', 'TM1')
vias('TV2', strap_left, out_bottom, q_x + q2_span + 0.925, out_bottom + 2.4)
out_stack_tm1_top = out_bottom + 2.4

# b: q1 base to c1 bottom plate
base_y = q1_y - 1.14
b_stack = (channel_x + 0.2, base_y - 0.8, channel_x + 2.0, base_y + 0.8)
stack(*b_stack, 'M1', 'M5')
rect('M5', c1_m5.right - 0.5, b_stack[1], b_stack[2], b_stack[3])
rect('M1', b_stack[2] - 0.1, base_y - 0.8, q_x - 0.975, base_y + 0.8)
rect('M1', q_x - 1.1, q1_y - 1.26, q_x - 0.8, q1_y - 1.02)
label('M1', 'b', b_stack[2] + 0.8, base_y)

# r2 above the base stack, s to c2 on TopMetal1
r2_trans = place(r2, channel_x + 0.1 - r2_box.left, b_stack[3] + 0.8 - r2_box.bottom)
r2_low, r2_high = sorted(terminals(r2, r2_trans), key=lambda box: box.bottom)
rect('M1', r2_low.left, b_stack[3] - 0.1, r2_low.right, r2_low.top)
s_stack = (r2_high.left, r2_high.bottom, r2_high.right, r2_high.bottom + 1.8)
stack(*s_stack, 'M1', 'M4')
s_m5 = (c1_tm1.right + 1.64 + 0.32, s_stack[1], s_stack[2], s_stack[3])
rect('M5', *s_m5)
vias('V4', s_m5[0], s_m5[1], s_m5[2], s_m5[3])
s_line_left = c1_tm1.right + 1.66
vias('TV1', s_line_left, s_stack[1], s_stack[2] + 0.42, s_stack[3])

# r1 above, b tap to c1 bottom plate, bias up on Metal2
r1_box = r1.dbbox()
r1_tap = (channel_x + 0.2, s_stack[3] + 0.4, channel_x + 1.4, s_stack[3] + 1.7)
r1_trans = place(r1, r1_tap[0] + 0.1 - r1_box.left, r1_tap[3] + 0.13 + 0.05)
r1_low, r1_high = sorted(terminals(r1, r1_trans), key=lambda box: box.bottom)
stack(*r1_tap, 'M1', 'M5')
rect('M5', c1_m5.right - 0.5, r1_tap[1], r1_tap[2], r1_tap[3])
rect('M1', r1_low.left, r1_tap[3] - 0.1, r1_low.right, r1_low.top)
bias_x = r1_high.left + 0.0
bias_pad = (r1_high.left, r1_high.bottom, r1_high.right, r1_high.top + 0.6)
rect('M1', *bias_pad)
vias('V1', *bias_pad)
rect('M2', bias_pad[0], bias_pad[1], bias_pad[2], 0)

# q2 base to r3 (rsil turned so its contacts face left and right)
cb_y = q2_y - 1.14
r3_w = microns(size('r3', 'w'))
r3_rotation = pya.DTrans.R90
r3_box = r3.dbbox().transformed(r3_rotation)
r3_trans = place(r3, q_right + 0.35 - r3_box.left, cb_y - r3_box.center().y, r3_rotation)
r3_left, r3_right = sorted(terminals(r3, r3_trans), key=lambda box: box.left)
rect('M1', q_x + q2_span + 0.8, q2_y - 1.26, q_x + q2_span + 1.3, q2_y - 1.02)
rect('M1', q_x + q2_span + 1.3, r3_left.bottom, r3_left.right, r3_left.top)
label('M1', 'cb', q_x + q2_span + 2.0, cb_y)

# cas stack beside r3, top plate of c3
r3_outer = r3_box.transformed(pya.DTrans(pya.DVector(r3_trans.disp)))
cas_stack = (r3_outer.right + 0.1, r3_right.bottom, r3_outer.right + 1.9, r3_right.top)
rect('M1', r3_right.left, r3_right.bottom, cas_stack[0] + 0.2, r3_right.top)
stack(*cas_stack, 'M1', 'TM1')
cas_x1, cas_x2 = cas_stack[0] + 0.4, cas_stack[2] - 0.4

c3_trans = place(c3, cas_stack[2] + 0.3 + 0.6, RING + 0.6)
c3_tm1 = layer_box(c3, 'TM1', c3_trans)
c3_m5 = layer_box(c3, 'M5', c3_trans)
c3_mim = layer_box(c3, 'MIM', c3_trans)
rect('TM1', cas_stack[0], max(cas_stack[1], c3_tm1.bottom), c3_tm1.left + 1.0, min(cas_stack[3], c3_tm1.top))

# out line
out_top = out_bottom + HOUT

# r4 under c4, its out end under the out line
c2_w, c2_l = microns(size('c2', 'w')), microns(size('c2', 'l'))
c4_w, c4_l = microns(size('c4', 'w')), microns(size('c4', 'l'))
c2_x = c1_tm1.right + 1.64 + 0.1
c2_y = out_stack_tm1_top + 1.64 + 0.1
c4_x = c2_x + c2_w + 1.8
r4_box = r4.dbbox()
r4_x = c4_x + c4_w / 2 - r4_box.center().x
r4_pad_bottom = max(c3_tm1.top + 1.64, c3_m5.top + 0.3)
r4_pad = (r4_x - 0.5, r4_pad_bottom, r4_x + 1.5, out_top)
stack(*r4_pad, 'M1', 'TM2')
r4_trans = place(r4, r4_x, r4_pad[3] + 0.13 - 0.05)
r4_low, r4_high = sorted(terminals(r4, r4_trans), key=lambda box: box.bottom)
o_stack = (r4_x - 0.4, r4_high.bottom, r4_x + 1.4, r4_high.bottom + 1.8)
stack(*o_stack, 'M1', 'TM1')
c4_y = o_stack[3] + 0.3 + 0.6
c4_trans = place(c4, c4_x, c4_y)
c4_tm1 = layer_box(c4, 'TM1', c4_trans)
rect('TM1', o_stack[0], o_stack[1], o_stack[2], c4_tm1.bottom + 1.0)

c2_trans = place(c2, c2_x, c2_y)
c2_tm1 = layer_box(c2, 'TM1', c2_trans)
c2_m5 = layer_box(c2, 'M5', c2_trans)
c4_m5 = layer_box(c4, 'M5', c4_trans)
rect('TM1', s_line_left, s_stack[1], s_line_left + 1.64, c2_tm1.bottom + 1.0)
rect('TM1', s_line_left, c2_tm1.bottom, c2_tm1.left + 1.0, c2_tm1.bottom + 1.64)

# cell outline
width = snap(max(c4_m5.right, c3_m5.right) + RING)
height = snap(max(c2_m5.top, c1_m5.top + 0.6) + RING)

# out on TopMetal2 to the right edge
rect('TM2', strap_left, out_bottom, width, out_top)
label('TM2', 'out', width - 1.0, (out_bottom + out_top) / 2)

# in on TopMetal2 from the left edge
in_y = c1_tm1.center().y
rect('TM2', 0, in_y - HIN / 2, c1_tm1.left + 4.0, in_y + HIN / 2)
vias('TV2', c1_tm1.left, in_y - HIN / 2, c1_tm1.left + 4.0, in_y + HIN / 2)
label('TM2', 'in', 1.0, in_y)

# bias and cas to the top edge on Metal2
rect('M2', bias_pad[0], bias_pad[1], bias_pad[2], height)
label('M2', 'bias', (bias_pad[0] + bias_pad[2]) / 2, height - 0.5)
rect('M2', cas_x1, cas_stack[1], cas_x2, height)
label('M2', 'cas', (cas_x1 + cas_x2) / 2, height - 0.5)

# ground ring over substrate ties
ring = pya.DPolygon(pya.DBox(0, 0, width, height))
ring.insert_hole(pya.DBox(RING, RING, width - RING, height - RING))
top.shapes(index['M1']).insert(ring)
psd = pya.DPolygon(pya.DBox(TAP_INSET - 0.03, TAP_INSET - 0.03, width - TAP_INSET + 0.03, height - TAP_INSET + 0.03))
psd.insert_hole(pya.DBox(RING - TAP_INSET + 0.03, RING - TAP_INSET + 0.03,
                         width - RING + TAP_INSET - 0.03, height - RING + TAP_INSET - 0.03))
top.shapes(index['pSD']).insert(psd)
tap = RING - 2 * TAP_INSET
long_tap = device('ptap1', {'w': '%.3fu' % (width - 2 * TAP_INSET), 'l': '%.3fu' % tap})
side_tap = device('ptap1', {'w': '%.3fu' % tap, 'l': '%.3fu' % (height - 2 * RING - 0.6)})
place(long_tap, TAP_INSET, TAP_INSET)
place(long_tap, TAP_INSET, height - RING + TAP_INSET)
place(side_tap, TAP_INSET, RING + 0.3)
place(side_tap, width - RING + TAP_INSET, RING + 0.3)
label('M1', 'gnd', RING / 2, RING / 2)

# ground bus over the ring: bottom, right, top right
bus_left = q_left
stack(bus_left, 0, width - RING, RING, 'M1', 'M5')
stack(width - RING, 0, width, height, 'M1', 'M5')
top_gaps = sorted([(bias_pad[0] - 0.6, bias_pad[2] + 0.6), (cas_x1 - 0.6, cas_x2 + 0.6)])
start = c2_m5.left
for gap_left, gap_right in top_gaps + [(width - RING, width)]:
    if gap_left - start > 1.0:
        stack(start, height - RING, gap_left, height, 'M1', 'M5')
    start = max(start, gap_right)
rect('M3', c2_m5.left, height - RING, width, height)
rect('M4', c2_m5.left, height - RING, width, height)
rect('M5', c2_m5.left, height - RING, width, height)

# ground plane: q1 emitter, c3 and c4 bottom plates
stack(q_left, RING, c3_m5.left, plane_top, 'M2', 'M5')
for metal in ['M2', 'M3', 'M4']:
    rect(metal, c3_m5.left, RING, width - RING, plane_top)
rect('M5', c3_m5.left, 0, c3_m5.right, c3_m5.bottom + 0.1)
rect('M5', c3_m5.right - 0.1, 0, width, plane_top)
rect('M5', c4_m5.right - 0.1, c4_m5.bottom, width, c4_m5.top)
rect('M5', c2_m5.right - 0.1, c4_m5.bottom, c4_m5.left + 0.1, c4_m5.top)

os.makedirs(os.path.dirname(out_path) or '.', exist_ok=True)
layout.write(out_path)
print('cascode_cell %.3f x %.3f um -> %s' % (width, height, out_path))
