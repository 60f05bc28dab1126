import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import snap, microns, read_params, ground_ring

params_path = globals().get('params', 'cells/spiral_cell.params')
out_path = globals().get('out', 'build/gds/spiral_cell.gds')

RING = 2.0
TAP_INSET = 0.4
# the ring keeps this far from the spiral's keep-out octagon, whose PWell block holds no tie
CLEAR = 6.0
LEAD_DROP = 4.0

LAYERS = {'M1': (8, 0), 'TM2': (134, 0)}
TEXT_LAYERS = {'M1': (8, 25), 'TM2': (134, 25)}

sizes = read_params(params_path)
width_um = microns(sizes[('l1', 'w')])
space_um = microns(sizes[('l1', 's')])
turns = int(sizes[('l1', 'nr_r')])
if turns != 1:
    raise ValueError('spiral_cell is drawn for one turn, the parameter file gives %d' % turns)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('spiral_cell')
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(index[layer]).insert(box)


def label(layer, text, x, y):
    spec = TEXT_LAYERS[layer]
    top.shapes(layout.layer(*spec)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def place(cell, x, y):
    trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


spiral = layout.create_cell('inductor2', 'SG13_dev', {
    'w': sizes[('l1', 'w')], 's': sizes[('l1', 's')], 'd': sizes[('l1', 'd')], 'nr_r': turns})
if spiral is None:
    raise RuntimeError('no inductor2 PCell: KLAYOUT_PATH must hold the kit SG13_dev library')

# spiral above the leads, the keep-out octagon clear of the ring
keep_out = spiral.dbbox()
inner_left = RING + CLEAR
spiral_x = inner_left - keep_out.left
spiral_y = RING + LEAD_DROP + 1.0
trans = place(spiral, spiral_x, spiral_y)
outline = keep_out.transformed(trans)
width = snap(outline.right + CLEAR + RING)
height = snap(max(outline.top, spiral.dbbox_per_layer(index['TM2']).transformed(trans).top) + CLEAR + RING)

# leads on TopMetal2 from the PCell pins to the bottom edge; the pins are 2 um long at the PCell's y = 0
lead_x = (width_um + space_um) / 2
for name, sign in (('la', -1), ('lb', 1)):
    centre = spiral_x + sign * lead_x
    rect('TM2', centre - width_um / 2, 0, centre + width_um / 2, spiral_y + 1.0)
    label('TM2', name, centre, spiral_y)

# ground ring over substrate ties
ground_ring(layout, top, width, height, RING, TAP_INSET)
label('M1', 'vss', RING / 2, height - RING / 2)

os.makedirs(os.path.dirname(out_path) or '.', exist_ok=True)
layout.write(out_path)
print('spiral_cell %.3f x %.3f um -> %s' % (width, height, out_path))
