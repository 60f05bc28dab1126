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
