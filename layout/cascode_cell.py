import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT_RULES, Drawing, ground_ring, microns, read_params, snap

params_path = globals().get('params', 'cells/cascode_cell.params')
out_path = globals().get('out', 'build/gds/cascode_cell.gds')

RING = 2.0
TAP_INSET = 0.4
MID_SHEET = 2.0
OUT_WIDTH = 2.0
OUT_LIFT = 1.1
RAIL = 1.75
RAIL_WIDTH = 9.1
PAD_WIDTH = 10.2
PAD_HEIGHT = 2.1
OUT_CLEAR = 2.3
C2_CLEAR = 5.2
CAS_LINK = 4.4
C4_CLEAR = 0.6
IN_WIDTH = 4.0
TM1_SPACE = 1.64
M2_WIDE_SPACE = 0.24
# strip row: Via1 edge below the strip's top edge, cut space in one row
ROW_EDGE = 0.06
LID_OVER = 0.2
# mim to mim, so that the top plates keep TM1.b and the bottom plates M5.f
PLATE_GAP = TM1_SPACE + 0.2

SINGLE_SPACE = {'V1': 0.22}

LAYERS = {'Activ': (1, 0), 'pSD': (14, 0), 'MIM': (36, 0)}

sizes = read_params(params_path)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('cascode_cell')
drawing = Drawing(layout, top, LAYERS)
index = drawing.index
rect, vias, stack, label = drawing.rect, drawing.vias, drawing.stack, drawing.label


# the lowest edge at or below value from which cuts start on the pitch grid
def on_pitch(value, cut):
    size, space, margin = CUT_RULES[cut]
    pitch = size + space
    return snap(math.floor((value + margin) / pitch + 1e-6) * pitch - margin)


def size(instance, name):
    return sizes[(instance, name)]


def device(name, instance, parameters):
    values = {key: size(instance, key) for key in parameters}
    if 'Nx' in values:
        values['Nx'] = int(values['Nx'])
    return layout.create_cell(name, 'SG13_dev', values)


def place(cell, x, y, rotation=None):
    trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
    if rotation is not None:
        trans = trans * rotation
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def layer_box(cell, layer, trans):
    return cell.dbbox_per_layer(index[layer]).transformed(trans)


def outline(cell, rotation=None):
    return cell.dbbox().transformed(rotation) if rotation is not None else cell.dbbox()


def contacts(cell, trans):
    return [shape.dbbox().transformed(trans) for shape in cell.shapes(index['M1']).each()]


def npn_parts(cell, trans):
    strips = sorted(contacts(cell, trans), key=lambda box: box.bottom)
    return strips[0], strips[-1], layer_box(cell, 'M2', trans)


# one row of cuts at the single-row space, centred in the box
def via_row(cut, x1, y1, x2, y2):
    size, space, margin = CUT_RULES[cut]
    pitch = size + SINGLE_SPACE[cut]
    count = int(math.floor((x2 - x1 - 2 * margin - size) / pitch + 1e-6)) + 1
    start = snap((x1 + x2 - (count - 1) * pitch - size) / 2)
    y = snap((y1 + y2 - size) / 2)
    for k in range(count):
        x = snap(start + k * pitch)
        rect(cut, x, y, x + size, y + size)


# the Metal2 of a row of Via1 along the top of a collector strip
def strip_row(strip):
    return (strip.left, strip.top - ROW_EDGE - CUT_RULES['V1'][0] - 0.005,
            strip.right, strip.top - ROW_EDGE + 0.005)


# one row of Via1 along the top of a Metal1 sheet, as many cuts as a strip row, so that the
# sheet's path through Metal1 and the strip row's path share the current about evenly
def sheet_row(sheet):
    return (sheet[0], sheet[3] - 2 * CUT_RULES['V1'][2] - CUT_RULES['V1'][0], sheet[2], sheet[3])


def overlaps(low1, high1, low2, high2):
    return low1 < high2 and low2 < high1


q1 = device('npn13G2', 'q1', ['Nx'])
q2 = device('npn13G2', 'q2', ['Nx'])
c1 = device('cmim', 'c1', ['w', 'l'])
c2 = device('cmim', 'c2', ['w', 'l'])
c3 = device('cmim', 'c3', ['w', 'l'])
c4 = device('cmim', 'c4', ['w', 'l'])
r1 = device('rppd', 'r1', ['w', 'l'])
r2 = device('rppd', 'r2', ['w', 'l'])
r3 = device('rsil', 'r3', ['w', 'l'])
r4 = device('rppd', 'r4', ['w', 'l'])
turn = pya.DTrans.R90

# c1 on the left, its bottom plate is b
c1_trans = place(c1, RING + 1.2, RING + 1.2)
c1_m5 = layer_box(c1, 'M5', c1_trans)
c1_tm1 = layer_box(c1, 'TM1', c1_trans)
channel = c1_m5.right

# npn rows; q1 sits just above the ring ties
q1_psd = outline(q1)
q2_psd = outline(q2)
q1_y = RING - TAP_INSET + 0.22 - q1.dbbox_per_layer(index['Activ']).bottom
q2_y = q1_y + q1_psd.top - q2_psd.bottom
base_y = npn_parts(q1, pya.DTrans(pya.DVector(0, q1_y)))[0].center().y
cb_y = npn_parts(q2, pya.DTrans(pya.DVector(0, q2_y)))[0].center().y

# channel: base stack, r2 turned, r1 above it
b_stack = (channel + 0.2, base_y - 0.8, channel + 2.0, base_y + 0.8)
r2_box = outline(r2, turn)
r2_trans = place(r2, channel + 0.1 - r2_box.left, b_stack[3] + 0.3 - r2_box.bottom, turn)
r2_left, r2_right = sorted(contacts(r2, r2_trans), key=lambda box: box.left)
r2_outer = r2.dbbox().transformed(r2_trans)
s_stack_height = max(r2_right.height(), 1.8)
s_stack_left = max(c1_tm1.right + TM1_SPACE + 0.53, r2_right.left)
s_stack = (s_stack_left, r2_right.center().y - s_stack_height / 2,
           s_stack_left + 0.62, r2_right.center().y + s_stack_height / 2)
r1_box = outline(r1)
r1_trans = place(r1, channel + 0.1 - r1_box.left, r2_outer.top + 0.4 - r1_box.bottom)
r1_low, r1_high = sorted(contacts(r1, r1_trans), key=lambda box: box.bottom)
r1_outer = r1.dbbox().transformed(r1_trans)

# poly resistors keep their EXTBlock 0.31 um from the npn pSD (EXT.c)
q_left = max(r2_outer.right + 0.35, r1_outer.right + 0.35, b_stack[2] + 0.6, s_stack[2] + 0.4)
q_x = q_left - q1_psd.left
q1_base, q1_collector, q1_strap = npn_parts(q1, place(q1, q_x, q1_y))
q2_base, q2_collector, q2_strap = npn_parts(q2, place(q2, q_x, q2_y))
q_right = q_x + max(q1_psd.right, q2_psd.right)
plane_top = q1_strap.top

# b: base, c1 bottom plate, r1 and r2
stack(*b_stack, 'M1', 'M5')
rect('M5', c1_m5.right - 0.5, b_stack[1], b_stack[2], b_stack[3])
rect('M1', b_stack[2] - 0.1, b_stack[1], q1_base.left, b_stack[3])
rect('M1', r2_left.left, b_stack[3] - 0.1, r2_left.right, r2_left.top)
rect('M1', max(r1_low.left, r2_left.left), r2_left.top - 0.1, min(r1_low.right, r2_left.right), r1_low.top)
label('M1', 'b', b_stack[2] + 0.5, base_y)

# s: r2 to c2 on TopMetal1
rect('M1', r2_right.left, s_stack[1], s_stack[2], s_stack[3])
stack(*s_stack, 'M1', 'M5')
vias('TV1', s_stack[0] - 0.32, s_stack[1], s_stack[2] + 0.32, s_stack[3])

# bias: r1 up to the top edge on Metal2
bias_pad = (r1_high.left, r1_high.bottom, r1_high.right, r1_high.top + 0.6)
rect('M1', *bias_pad)
vias('V1', *bias_pad)

# mid: q1 collector to q2 emitter, a Metal1 sheet and a Metal2 plate for the current at full drive
# the collector strip takes a row of Via1 itself, so the Metal1 sheet above it carries only the rest
mid_left = min(q1_strap.left, q2_strap.left)
mid_right = max(q1_strap.right, q2_strap.right)
mid_sheet = (q1_collector.left, q1_collector.bottom, q1_collector.right, q1_collector.top + MID_SHEET)
rect('M1', *mid_sheet)
via_row('V1', *strip_row(q1_collector))
via_row('V1', *sheet_row(mid_sheet))
rect('M2', mid_left, q1_collector.bottom + 0.01, mid_right, q2_strap.bottom + 0.2)
label('M2', 'mid', mid_left + 0.6, (q1_y + q2_y) / 2)

# out: q2 collector widened on Metal1 up to the via stack, with a row of Via1 on the collector strip itself
# so that Metal1 across the strip's edge carries only part of the current
out_floor = q2_collector.top + OUT_LIFT
centre = (q2_collector.left + q2_collector.right) / 2
rail_bottom = on_pitch(out_floor, 'V1') + CUT_RULES['V1'][0] + CUT_RULES['V1'][1]
out_rail = (centre - RAIL_WIDTH / 2, rail_bottom, centre + RAIL_WIDTH / 2, rail_bottom + RAIL)
rect('M1', q2_collector.left, q2_collector.bottom, q2_collector.right, out_rail[3])
out_row = strip_row(q2_collector)
via_row('V1', *out_row)
rect('M2', out_row[0], out_row[1], out_row[2], out_rail[3])
via_row('V1', *sheet_row((q2_collector.left, q2_collector.bottom, q2_collector.right, out_rail[3])))
stack(*out_rail, 'M2', 'M5')
pad_bottom = on_pitch(out_floor, 'TV1')
out_pad = (centre - PAD_WIDTH / 2, pad_bottom, centre + PAD_WIDTH / 2, pad_bottom + PAD_HEIGHT)
stack(*out_pad, 'M5', 'TM2')

# vss lid over mid on Metal3, tied to the plane
rect('M3', q2_strap.left, plane_top - 0.1, q2_strap.right, q2_strap.top + LID_OVER)

# cb: q2 base to r3, turned so its contacts face the base and c3
r3_box = outline(r3, turn)
r3_trans = place(r3, q_right + 0.35 - r3_box.left, cb_y - r3_box.center().y, turn)
r3_left, r3_right = sorted(contacts(r3, r3_trans), key=lambda box: box.left)
r3_outer = r3.dbbox().transformed(r3_trans)
cb_left = max(q2_base.right, q2_collector.right) + 0.35
rect('M1', q2_base.right - 0.2, q2_base.bottom, cb_left + 0.1, q2_base.top)
rect('M1', cb_left, cb_y - 1.0, r3_left.right, cb_y + 1.0)
label('M1', 'cb', cb_left + 0.5, cb_y)

# cas: r3 to c3 and up to the top edge, stacked wide over r3 and stopped below the out line
cas_right = r3_outer.right + 1.9
cas_stack = (on_pitch(r3_left.left, 'TV1'), max(r3_right.bottom, plane_top + 0.4),
             cas_right, min(r3_right.top, out_floor))
rect('M1', r3_right.left, cas_stack[1], cas_right, r3_right.top)
vias('V1', r3_right.left, cas_stack[1], cas_right, cas_stack[3])
stack(*cas_stack, 'M2', 'M4')
cas_line = (cas_right - 1.4, cas_right - 0.4)

# c2 over the transistors, high enough that s keeps clear of the out stack
c2_x = max(c1_tm1.right + TM1_SPACE + 0.1, c1_m5.right + 1.25)
c2_y = q2_collector.top + C2_CLEAR
c2_trans = place(c2, c2_x, c2_y)
c2_tm1 = layer_box(c2, 'TM1', c2_trans)
c2_m5 = layer_box(c2, 'M5', c2_trans)
c2_mim = layer_box(c2, 'MIM', c2_trans)
s_line = (s_stack[0] - 0.51, s_stack[0] - 0.51 + TM1_SPACE)
rect('TM1', s_line[0], s_stack[1], s_line[1], c2_tm1.bottom + 2.0)
rect('TM1', s_line[0], c2_tm1.bottom, c2_tm1.left + 2.0, c2_tm1.bottom + 2.0)

# c3 beside q2 base, bottom plate on the ring
c3_x = cas_stack[2] + 0.9
if RING + 0.6 + microns(size('c3', 'l')) + TM1_SPACE + 0.1 > c2_mim.bottom:
    c3_x = max(c3_x, c2_mim.right + PLATE_GAP)
c3_trans = place(c3, c3_x, RING + 0.6)
c3_tm1 = layer_box(c3, 'TM1', c3_trans)
c3_m5 = layer_box(c3, 'M5', c3_trans)

# cas to c3 on the lower part of the stack only, leaving the upper part to the out line
cas_link = (cas_stack[0], cas_stack[1], cas_right, cas_stack[1] + CAS_LINK)
stack(*cas_link, 'M4', 'M5')
rect('TM1', cas_link[0], cas_link[1], c3_tm1.left + 1.0, cas_link[3])
vias('TV1', *cas_link)

# out line: from the pad to the right edge, clear of the c3 plate
out_bottom = c3_tm1.top + OUT_CLEAR
out_top = out_bottom + OUT_WIDTH

# c4 right of c2, r4 right of c4 with its out end fed by TopMetal2
c4_w, c4_l = microns(size('c4', 'w')), microns(size('c4', 'l'))
c4_x = c2_mim.right + PLATE_GAP
c4_floor = out_top + C4_CLEAR
if overlaps(c4_x - 0.6, c4_x + c4_w + 0.6, c3_m5.left, c3_m5.right):
    c4_floor = max(c4_floor, c3_tm1.top + TM1_SPACE + 0.1, c3_m5.top + 1.2)
r4_x = c4_x + c4_w + 2.3
r4_contact = min(contacts(r4, pya.DTrans()), key=lambda box: box.bottom)

# r4 out end: a narrow via column under the line, carrying no dc current
r4_centre = (r4_x + r4_contact.center().x, (out_bottom + out_top) / 2)
r4_pad = (r4_centre[0] - 0.95, out_bottom, r4_centre[0] + 0.95, out_top)
r4_column = (r4_centre[0] - 0.5, r4_centre[1] - 0.5, r4_centre[0] + 0.5, r4_centre[1] + 0.5)
stack(*r4_column, 'M1', 'M4')
stack(r4_column[0] - 0.15, r4_column[1] - 0.15, r4_column[2] + 0.15, r4_column[3] + 0.15, 'M4', 'TM1')
stack(*r4_pad, 'TM1', 'TM2')
r4_trans = place(r4, r4_x, r4_column[3] - 0.05 - r4_contact.top)
r4_low, r4_high = sorted(contacts(r4, r4_trans), key=lambda box: box.bottom)
o_bottom = max(r4_high.bottom, r4_pad[3] + TM1_SPACE)
o_stack = (r4_x - 0.4, o_bottom, r4_x + 1.4, o_bottom + 1.8)
rect('M1', r4_high.left, r4_high.bottom, r4_high.right, o_stack[1] + 0.5)
stack(*o_stack, 'M1', 'TM1')
c4_y = max(c4_floor + 0.04, o_stack[3] - c4_l + 0.5)
c4_trans = place(c4, c4_x, c4_y)
c4_tm1 = layer_box(c4, 'TM1', c4_trans)
c4_m5 = layer_box(c4, 'M5', c4_trans)
rect('TM1', c4_tm1.right - 1.0, o_stack[1], o_stack[2], max(o_stack[3], c4_tm1.bottom + TM1_SPACE))

# cell outline
width = snap(max(c3_m5.right, c4_m5.right, c2_m5.right, r4_pad[2] + 0.6, o_stack[2] + 0.6) + RING)
height = snap(max(c1_m5.top + 0.6, c2_m5.top, c4_m5.top, o_stack[3] + 0.6) + RING)

# ports
rect('TM2', out_pad[2] - OUT_WIDTH, out_bottom, width, out_top)
label('TM2', 'out', width - 1.0, (out_bottom + out_top) / 2)
in_y = c1_tm1.center().y
rect('TM2', 0, in_y - IN_WIDTH / 2, c1_tm1.left + 4.0, in_y + IN_WIDTH / 2)
vias('TV2', c1_tm1.left, in_y - IN_WIDTH / 2, c1_tm1.left + 4.0, in_y + IN_WIDTH / 2)
label('TM2', 'in', 1.0, in_y)
rect('M2', bias_pad[0], bias_pad[1], bias_pad[2], height)
label('M2', 'bias', (bias_pad[0] + bias_pad[2]) / 2, height - 0.5)
rect('M2', cas_line[0], cas_stack[1], cas_line[1], height)
label('M2', 'cas', sum(cas_line) / 2, height - 0.5)

# ground ring over substrate ties
ground_ring(layout, top, width, height, RING, TAP_INSET)
label('M1', 'vss', RING / 2, RING / 2)

# ground bus on the ring: bottom from q1 on, right whole, top from c2 on
plane_left = q1_strap.left - 0.2
stack(plane_left, 0, width - RING, RING, 'M1', 'M5')
stack(width - RING, 0, width, height, 'M1', 'M5')
top_left = c2_m5.left
stack(top_left, height - RING, width - RING, height, 'M3', 'M5')
start = top_left
for gap_left, gap_right in sorted([(bias_pad[0] - 0.6, bias_pad[2] + 0.6), (cas_line[0] - 0.6, cas_line[1] + 0.6)]):
    if gap_left - start > 1.0:
        stack(start, height - RING, gap_left, height, 'M1', 'M3')
    start = max(start, gap_right)
if width - RING - start > 1.0:
    stack(start, height - RING, width - RING, height, 'M1', 'M3')

# ground plane: q1 emitter to the ring and on to c3
stack(plane_left, RING, c3_m5.left + 0.1, plane_top, 'M2', 'M5')

# bottom plate straps of c2, c3 and c4
rect('M5', c2_m5.left, c2_m5.top - 0.1, c2_m5.right, height)
c3_strap_top = (c3_m5.bottom + c3_m5.top) / 2
if overlaps(r4_pad[0], r4_pad[2], c3_m5.right, width):
    c3_strap_top = min(c3_strap_top, r4_pad[1] - 0.6)
rect('M5', c3_m5.right - 0.1, c3_m5.bottom, width, c3_strap_top)
strap_bottom = max(c4_m5.bottom, o_stack[3] + 0.6)
if c4_m5.top - strap_bottom > 1.0:
    rect('M5', c4_m5.right - 0.1, strap_bottom, width, c4_m5.top)
for plate in (c3_m5, c4_m5):
    if plate.left - c2_m5.right < 1.0 and overlaps(plate.bottom, plate.top, c2_m5.bottom, c2_m5.top):
        rect('M5', c2_m5.right - 0.1, max(plate.bottom, c2_m5.bottom), plate.left + 0.1, min(plate.top, c2_m5.top))

os.makedirs(os.path.dirname(out_path) or '.', exist_ok=True)
layout.write(out_path)
print('cascode_cell %.3f x %.3f um -> %s' % (width, height, out_path))
