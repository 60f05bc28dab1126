import math

import pya

GRID = 0.005

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]] * 1e6
    return float(text) * 1e6


# instance parameter value, one a line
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


# closed Metal1 ring over ptap1 ties around a cell of width x height, from its origin
def ground_ring(layout, top, width, height, ring=2.0, inset=0.4):
    metal1 = layout.layer(8, 0)
    implant_layer = layout.layer(14, 0)
    outer = pya.DPolygon(pya.DBox(0, 0, width, height))
    outer.insert_hole(pya.DBox(ring, ring, width - ring, height - ring))
    top.shapes(metal1).insert(outer)
    implant = pya.DPolygon(pya.DBox(inset - 0.03, inset - 0.03, width - inset + 0.03, height - inset + 0.03))
    implant.insert_hole(pya.DBox(ring - inset + 0.03, ring - inset + 0.03,
                                 width - ring + inset - 0.03, height - ring + inset - 0.03))
    top.shapes(implant_layer).insert(implant)
    tap = ring - 2 * inset
    long_tap = layout.create_cell('ptap1', 'SG13_dev', {'w': '%.3fu' % (width - 2 * inset), 'l': '%.3fu' % tap})
    side_tap = layout.create_cell('ptap1', 'SG13_dev', {'w': '%.3fu' % tap, 'l': '%.3fu' % (height - 2 * ring - 0.6)})
    for cell, x, y in ((long_tap, inset, inset), (long_tap, inset, height - ring + inset),
                       (side_tap, inset, ring + 0.3), (side_tap, width - ring + inset, ring + 0.3)):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
CUTS = ['V1', 'V2', 'V3', 'V4', 'TV1', 'TV2']
WIRING = {
    'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0),
    'V3': (49, 0), 'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0),
    'TV1': (125, 0), 'TM1': (126, 0), 'TV2': (133, 0), 'TM2': (134, 0),
}
TEXT = {'M1': (8, 25), 'M2': (10, 25), 'M3': (30, 25), 'M4': (50, 25), 'M5': (67, 25),
        'TM1': (126, 25), 'TM2': (134, 25)}

# cut size, cut space, metal margin; 0.29 is the space inside large arrays
CUT_RULES = {
    'V1': (0.19, 0.29, 0.06), 'V2': (0.19, 0.29, 0.06),
    'V3': (0.19, 0.29, 0.06), 'V4': (0.19, 0.29, 0.06),
    'TV1': (0.42, 0.42, 0.42), 'TV2': (0.9, 1.06, 0.5),
}


# cuts sit on one pitch grid for the whole cell, so arrays that abut never clash
def cut_positions(low, high, size, pitch, margin):
    first = math.ceil((low + margin) / pitch - 1e-6)
    last = math.floor((high - margin - size) / pitch + 1e-6)
    if last >= first:
        return [snap(k * pitch) for k in range(first, last + 1)]
    if high - low - 2 * margin >= size - 1e-6:
        return [snap((low + high - size) / 2)]
    return []


# boxes, via arrays, stacks and labels of one top cell
class Drawing:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.index = {name: layout.layer(*spec) for name, spec in dict(WIRING, **layers).items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def vias(self, cut, x1, y1, x2, y2):
        size, space, margin = CUT_RULES[cut]
        pitch = size + space
        columns = cut_positions(x1, x2, size, pitch, margin)
        rows = cut_positions(y1, y2, size, pitch, margin)
        if not columns or not rows:
            raise ValueError('no room for %s in %.3f x %.3f at %.3f, %.3f' % (cut, x2 - x1, y2 - y1, x1, y1))
        for x in columns:
            for y in rows:
                self.top.shapes(self.index[cut]).insert(pya.DBox(x, y, x + size, y + size))

    def stack(self, x1, y1, x2, y2, bottom, upper):
        low, high = METALS.index(bottom), METALS.index(upper)
        for level in range(low, high + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(CUTS[level], x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        spec = TEXT[layer]
        self.top.shapes(self.layout.layer(*spec)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
