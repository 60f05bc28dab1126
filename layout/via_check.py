import os
import sys

import pya

METALS = [('Metal1', (8, 0)), ('Metal2', (10, 0)), ('Metal3', (30, 0)), ('Metal4', (50, 0)),
          ('Metal5', (67, 0)), ('TopMetal1', (126, 0)), ('TopMetal2', (134, 0))]
TEXT_DATATYPE = 25

# cut layer and rated current per cut in mA, SG13G2 Process Specification, section 2.15
CUTS = [('Via1', (19, 0), 0.4), ('Via2', (29, 0), 0.4), ('Via3', (49, 0), 0.4),
        ('Via4', (66, 0), 0.4), ('TopVia1', (125, 0), 1.4), ('TopVia2', (133, 0), 10.0)]


def fail(message):
    print('via_check: FAIL: %s' % message)
    sys.exit(1)


def setting(name, default=None):
    value = globals().get(name, default)
    if value is None or value == '':
        fail('no %s given' % name)
    return value


gds = setting('gds')
net_label = setting('label')
device_name = setting('device', 'npn13G2')
try:
    current = float(setting('current_ma'))
except ValueError:
    fail('current_ma is not a number')
if not current > 0:
    fail('current_ma must be above 0')
if not os.path.isfile(gds):
    fail('no layout at %s' % gds)

layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail('cannot read %s: %s' % (gds, error))
tops = layout.top_cells()
if len(tops) != 1:
    fail('%s has %d top cells' % (gds, len(tops)))
top = tops[0]


def region(spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


# device boxes before flattening
devices = pya.Region()
iterator = top.begin_instances_rec()
while not iterator.at_end():
    cell = iterator.inst_cell()
    if device_name in (cell.basic_name(), cell.name.split('$')[0]):
        devices.insert(cell.bbox().transformed(iterator.trans() * iterator.inst_trans()))
    iterator.next()
if devices.is_empty():
    fail('no %s instance in %s' % (device_name, gds))

layout.flatten(top.cell_index(), -1, True)
metals = [region(spec).merged() for name, spec in METALS]
cuts = [region(spec).merged() for name, spec, rating in CUTS]

# label
start = None
for level, (name, spec) in enumerate(METALS):
    index = layout.find_layer(spec[0], TEXT_DATATYPE)
    if index is None:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.string == net_label:
            point = shape.text.trans.disp
            marker = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            polygons = metals[level].interacting(marker)
            if not polygons.is_empty():
                start = (level, polygons)
if start is None:
    fail('no label %s on metal in %s' % (net_label, gds))
label_level, label_polygons = start
if label_level == 0:
    fail('label %s is on Metal1, with no cut level above a device' % net_label)

# the whole net through metal and cuts
net = [pya.Region() for metal in METALS]
net[label_level] = label_polygons
grown = True
while grown:
    grown = False
    for level in range(len(CUTS)):
        lower_cuts = cuts[level].overlapping(net[level])
        upper_cuts = cuts[level].overlapping(net[level + 1])
        for target, reached in ((level + 1, metals[level + 1].overlapping(lower_cuts)),
                                (level, metals[level].overlapping(upper_cuts))):
            joined = net[target] | reached
            if joined.count() != net[target].count():
                net[target] = joined
                grown = True

# cuts on the current path: the lower metal reaches a device terminal through lower levels only
reach = net[0].overlapping(devices)
if reach.is_empty():
    fail('net %s has no Metal1 on a %s terminal' % (net_label, device_name))
levels = []
for level in range(label_level):
    name, spec, rating = CUTS[level]
    counted = cuts[level].overlapping(reach).overlapping(net[level + 1])
    capacity = counted.count() * rating
    levels.append((capacity, name))
    verdict = 'ok' if capacity >= current else 'short'
    print('%-8s %5d cuts  %7.1f mA  %7.2f mA  %s' % (name, counted.count(), capacity, current, verdict))
    reach = net[level + 1].overlapping(counted)

if label_polygons.overlapping(reach).is_empty():
    fail('no path from label %s down to a %s terminal' % (net_label, device_name))
capacity, name = min(levels, key=lambda item: item[0])
if capacity < current:
    print('weakest %s, %.1f mA for %.2f mA: FAIL' % (name, capacity, current))
    sys.exit(1)
print('weakest %s, %.1f mA for %.2f mA: PASS' % (name, capacity, current))
