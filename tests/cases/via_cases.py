import os

import pya

out_folder = globals().get('out', 'build/tests/vias')

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
CUT = {1: (19, 0), 2: (29, 0)}
TEXT = {3: (30, 25)}


class Case:
    def __init__(self, terminal=(0, 0, 10, 0.5), on_device=True):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('case')
        device = self.layout.create_cell('npn13G2')

        # a stand-in device with its terminal on Metal1
        self.box(device, METAL[1], *terminal)
        offset = 0 if on_device else 20
        self.top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(0, offset))))

    def box(self, cell, spec, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))

    def metal(self, level, *box):
        self.box(self.top, METAL[level], *box)

    def cuts(self, level, count, y, x=0.2):
        for k in range(count):
            self.box(self.top, CUT[level], x + 0.5 * k, y, x + 0.19 + 0.5 * k, y + 0.19)

    def label(self, x, y):
        self.top.shapes(self.layout.layer(*TEXT[3])).insert(pya.DText('out', pya.DTrans(pya.DVector(x, y))))

    def write(self, name):
        self.layout.write(os.path.join(out_folder, name + '.gds'))


# Metal1 on the terminal, Via1, Metal2, Via2, Metal3 with the label
def stack(name, via1, via2, on_device=True, lead=False):
    case = Case(on_device=on_device)
    case.metal(1, 0, 0, 10, 1.0)
    case.cuts(1, via1, 0.6)
    case.metal(2, 0, 0.5, 10, 3.0)
    case.cuts(2, via2, 2.5)
    case.metal(3, 0, 2.4, 10, 4.0)
    if lead:
        case.metal(3, 10, 3.0, 14, 3.5)
        case.label(13.5, 3.25)
    else:
        case.label(5, 3.5)

    # a Metal1 island away from the device, tied up by Via1 that carry no current
    case.metal(1, 0, 2.0, 3, 2.4)
    case.cuts(1, 5, 2.1)
    case.write(name)


# a neck of the given width in Metal1 and in Metal2, with 40 cuts of each level
def necks(name, metal1_neck, metal2_neck):
    case = Case()
    case.metal(1, 0, 0, 10, 1.0)
    case.metal(1, 5 - metal1_neck / 2, 1.0, 5 + metal1_neck / 2, 2.0)
    case.metal(1, 0, 2.0, 10, 3.0)
    for y in (2.2, 2.7):
        case.cuts(1, 20, y)
    case.metal(2, 0, 2.0, 10, 3.0)
    case.metal(2, 5 - metal2_neck / 2, 3.0, 5 + metal2_neck / 2, 4.0)
    case.metal(2, 0, 4.0, 10, 5.0)
    for y in (4.2, 4.7):
        case.cuts(2, 20, y)
    case.metal(3, 0, 4.0, 10, 8.0)
    case.label(5, 7.5)
    case.write(name)


# two rows of four Via1 over a terminal 2 um long, the lower row on it or across its edge
def straddle(name, lower_row):
    case = Case(terminal=(0, 0, 2, 0.5))
    case.metal(1, 0, 0, 2, 1.0)
    case.cuts(1, 4, lower_row)
    case.cuts(1, 4, 0.8)
    case.metal(2, 0, 0, 10, 2.0)
    case.cuts(2, 20, 1.2)
    case.cuts(2, 20, 1.7)
    case.metal(3, 0, 1.0, 10, 5.0)
    case.label(5, 4.5)
    case.write(name)


# a 45-degree corner on Metal2, which the check cannot measure
def bent(name):
    case = Case()
    case.metal(1, 0, 0, 10, 1.0)
    case.cuts(1, 10, 0.6)
    case.metal(2, 0, 0.5, 10, 3.0)
    case.top.shapes(case.layout.layer(*METAL[2])).insert(
        pya.DPolygon([pya.DPoint(10, 0.5), pya.DPoint(12, 2.5), pya.DPoint(12, 3.0), pya.DPoint(10, 3.0)]))
    case.cuts(2, 10, 2.5)
    case.metal(3, 0, 2.4, 10, 4.0)
    case.label(5, 3.5)
    case.write(name)


os.makedirs(out_folder, exist_ok=True)
stack('via1_weak', 6, 10)
stack('via2_weak', 10, 6)
stack('no_device', 10, 10, on_device=False)
stack('lead', 10, 8, lead=True)
necks('metal1_neck', 1.5, 3.0)
necks('metal2_neck', 3.0, 1.0)
straddle('on_terminal', 0.1)
straddle('across_edge', 0.4)
bent('bent')
