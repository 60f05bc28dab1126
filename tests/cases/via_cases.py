import os

import pya

out_folder = globals().get('out', 'build/tests/vias')

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
CUT = {1: (19, 0), 2: (29, 0)}
TEXT = {3: (30, 25)}


def draw(name, via1, via2, on_device=True):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('case')
    device = layout.create_cell('npn13G2')

    def layer(spec):
        return layout.layer(*spec)

    def box(cell, spec, x1, y1, x2, y2):
        cell.shapes(layer(spec)).insert(pya.DBox(x1, y1, x2, y2))

    def cuts(spec, count, y):
        for k in range(count):
            box(top, spec, 0.2 + 0.5 * k, y, 0.39 + 0.5 * k, y + 0.19)

    # a stand-in device with its terminal on Metal1
    box(device, METAL[1], 0, 0, 10, 0.5)
    offset = 0 if on_device else 20
    top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(0, offset))))

    # the net: Metal1 on the terminal, Via1, Metal2, Via2, Metal3 with the label
    box(top, METAL[1], 0, 0, 10, 1.0)
    cuts(CUT[1], via1, 0.6)
    box(top, METAL[2], 0, 0.5, 10, 3.0)
    cuts(CUT[2], via2, 2.5)
    box(top, METAL[3], 0, 2.4, 10, 4.0)
    top.shapes(layer(TEXT[3])).insert(pya.DText('out', pya.DTrans(pya.DVector(5, 3.5))))

    # a Metal1 island away from the device, tied up by Via1 that carry no current
    box(top, METAL[1], 0, 2.0, 3, 2.4)
    cuts(CUT[1], 5, 2.1)

    layout.write(os.path.join(out_folder, name + '.gds'))


os.makedirs(out_folder, exist_ok=True)
draw('via1_weak', 6, 10)
draw('via2_weak', 10, 6)
draw('no_device', 10, 10, on_device=False)
