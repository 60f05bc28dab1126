import os
import sys
from bisect import bisect_left, bisect_right
from collections import deque

import pya

# metal layer and rated current per um of width in mA, cut layer and rated current per cut in mA,
# SG13G2 Process Specification, section 2.15
METALS = [('Metal1', (8, 0), 1.0), ('Metal2', (10, 0), 2.0), ('Metal3', (30, 0), 2.0), ('Metal4', (50, 0), 2.0),
          ('Metal5', (67, 0), 2.0), ('TopMetal1', (126, 0), 15.0), ('TopMetal2', (134, 0), 16.0)]
CUTS = [('Via1', (19, 0), 0.4), ('Via2', (29, 0), 0.4), ('Via3', (49, 0), 0.4),
        ('Via4', (66, 0), 0.4), ('TopVia1', (125, 0), 1.4), ('TopVia2', (133, 0), 10.0)]
TEXT_DATATYPE = 25
# widest cut space inside the project's arrays, in um
ARRAY_SPACE = [0.29, 0.29, 0.29, 0.29, 0.42, 1.06]
ENDS = ('point', 'shape')

# capacities are integers in uA, so that the flow is exact
UNBOUNDED = 10 ** 15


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
end = setting('end', 'point')
if end not in ENDS:
    fail('end must be %s, not %s' % (' or '.join(ENDS), end))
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
dbu = layout.dbu


def region(spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def microamps(milliamps):
    return int(round(milliamps * 1000))


# device metal before flattening: the terminals are the device's own shapes
device_metal = [pya.Region() for level in METALS]
found = False
iterator = top.begin_instances_rec()
while not iterator.at_end():
    cell = iterator.inst_cell()
    if device_name in (cell.basic_name(), cell.name.split('$')[0]):
        found = True
        trans = iterator.trans() * iterator.inst_trans()
        for level, (name, spec, density) in enumerate(METALS):
            index = layout.find_layer(*spec)
            if index is not None:
                device_metal[level].insert(pya.Region(cell.begin_shapes_rec(index)).transformed(trans))
    iterator.next()
if not found:
    fail('no %s instance in %s' % (device_name, gds))

layout.flatten(top.cell_index(), -1, True)
metals = [region(spec).merged() for name, spec, density in METALS]
cuts = [region(spec).merged() for name, spec, rating in CUTS]
for level, (name, spec, density) in enumerate(METALS):
    if not metals[level].non_rectilinear().is_empty():
        fail('%s has shapes that are not rectilinear, which this check cannot measure' % name)

# label
start = None
for level, (name, spec, density) in enumerate(METALS):
    index = layout.find_layer(spec[0], TEXT_DATATYPE)
    if index is None:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.string == net_label:
            point = shape.text.trans.disp
            marker = pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            polygons = metals[level].interacting(pya.Region(marker))
            if not polygons.is_empty():
                start = (level, polygons, marker)
if start is None:
    fail('no label %s on metal in %s' % (net_label, gds))
label_level, label_polygons, label_marker = start

# the whole net through metal and cuts
net = [pya.Region() for level in METALS]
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
net_cuts = [cuts[level].overlapping(net[level]).overlapping(net[level + 1]) for level in range(len(CUTS))]
terminals = [net[level] & device_metal[level] for level in range(len(METALS))]
if all(terminal.is_empty() for terminal in terminals):
    fail('net %s reaches no %s terminal' % (net_label, device_name))

# an array of cuts spans one block of the grid, since no cross-section worth measuring runs between its cuts
cut_blocks = []
for level, (name, spec, rating) in enumerate(CUTS):
    bridge = int(round(ARRAY_SPACE[level] / 2 / dbu)) + 1
    cut_blocks.append(net_cuts[level].sized(bridge).merged().sized(-bridge))

# a label point ends the path on the chord of its wire through the label, across the wire's narrower extent there
if end == 'point':
    bounds = top.bbox()
    centre = label_marker.center()
    chords = []
    for line in (pya.Box(bounds.left, centre.y - 1, bounds.right, centre.y + 1),
                 pya.Box(centre.x - 1, bounds.bottom, centre.x + 1, bounds.top)):
        chords.append((label_polygons & pya.Region(line)).interacting(pya.Region(label_marker)))
    sink = min(chords, key=lambda chord: max(chord.bbox().width(), chord.bbox().height()))
else:
    sink = label_polygons
if not (terminals[label_level] & sink).is_empty():
    fail('label %s lies on the %s terminal itself' % (net_label, device_name))


# cells of one metal level on a grid through every edge of its net, its cuts, terminals and label,
# so that every straight cross-section of the drawing is a line of the grid
class Grid:
    def __init__(self, level):
        boxes = [net[level].decompose_trapezoids_to_region()]
        for cut_level in (level - 1, level):
            if 0 <= cut_level < len(CUTS):
                boxes.append(cut_blocks[cut_level])
        boxes.append(terminals[level].decompose_trapezoids_to_region())
        if level == label_level:
            boxes.append(sink.decompose_trapezoids_to_region())
        xs, ys = set(), set()
        for part in boxes:
            for polygon in part.each():
                box = polygon.bbox()
                xs.update((box.left, box.right))
                ys.update((box.bottom, box.top))
        self.xs, self.ys = sorted(xs), sorted(ys)
        self.cells = {}
        self.terminal_cells = set()

    def span(self, box):
        return (range(bisect_right(self.xs, box.left) - 1, bisect_left(self.xs, box.right)),
                range(bisect_right(self.ys, box.bottom) - 1, bisect_left(self.ys, box.top)))

    def each_cell(self, shapes):
        for polygon in shapes.decompose_trapezoids_to_region().each():
            columns, rows = self.span(polygon.bbox())
            for i in columns:
                for j in rows:
                    yield i, j


class Network:
    def __init__(self):
        self.adjacent = []
        self.target = []
        self.capacity = []
        self.kind = []

    def node(self):
        self.adjacent.append([])
        return len(self.adjacent) - 1

    def arc(self, head, tail, capacity, backward, kind=None):
        for start_node, end_node, amount in ((head, tail, capacity), (tail, head, backward)):
            self.adjacent[start_node].append(len(self.target))
            self.target.append(end_node)
            self.capacity.append(amount)
            self.kind.append(kind)

    def max_flow(self, source, drain):
        capacity = self.capacity
        target = self.target
        adjacent = self.adjacent
        total = 0
        while True:
            depth = [-1] * len(adjacent)
            depth[source] = 0
            queue = deque([source])
            while queue:
                node = queue.popleft()
                for arc in adjacent[node]:
                    if capacity[arc] > 0 and depth[target[arc]] < 0:
                        depth[target[arc]] = depth[node] + 1
                        queue.append(target[arc])
            if depth[drain] < 0:
                return total
            position = [0] * len(adjacent)
            while True:
                path = []
                node = source
                while node != drain:
                    arcs = adjacent[node]
                    while position[node] < len(arcs):
                        arc = arcs[position[node]]
                        if capacity[arc] > 0 and depth[target[arc]] == depth[node] + 1:
                            break
                        position[node] += 1
                    if position[node] == len(arcs):
                        depth[node] = -1
                        if not path:
                            break
                        arc = path.pop()
                        node = target[arc ^ 1]
                        position[node] += 1
                        continue
                    path.append(arc)
                    node = target[arc]
                if node != drain:
                    break
                amount = min(capacity[arc] for arc in path)
                if amount >= UNBOUNDED:
                    return UNBOUNDED
                for arc in path:
                    capacity[arc] -= amount
                    capacity[arc ^ 1] += amount
                total += amount

    def source_side(self, source):
        seen = [False] * len(self.adjacent)
        seen[source] = True
        queue = deque([source])
        while queue:
            node = queue.popleft()
            for arc in self.adjacent[node]:
                if self.capacity[arc] > 0 and not seen[self.target[arc]]:
                    seen[self.target[arc]] = True
                    queue.append(self.target[arc])
        return seen


# the path: metal cells joined across their shared edges, cuts between the cells they stand on
network = Network()
source = network.node()
drain = network.node()
grids = []
for level, (name, spec, density) in enumerate(METALS):
    grid = Grid(level)
    grids.append(grid)
    if net[level].is_empty():
        continue
    for i, j in grid.each_cell(net[level]):
        grid.cells[(i, j)] = network.node()
    grid.terminal_cells = set(grid.each_cell(terminals[level]))
    for cell in grid.terminal_cells:
        network.arc(source, grid.cells[cell], UNBOUNDED, 0)
    if level == label_level:
        for cell in grid.each_cell(sink):
            network.arc(grid.cells[cell], drain, UNBOUNDED, 0)
    xs, ys = grid.xs, grid.ys
    for (i, j), node in grid.cells.items():
        for neighbour, length, edge in (((i + 1, j), ys[j + 1] - ys[j], (xs[i + 1], ys[j], xs[i + 1], ys[j + 1])),
                                        ((i, j + 1), xs[i + 1] - xs[i], (xs[i], ys[j + 1], xs[i + 1], ys[j + 1]))):
            other = grid.cells.get(neighbour)
            if other is not None:
                amount = microamps(density * length * dbu)
                network.arc(node, other, amount, amount, ('metal', level, length, edge))

# a cut that stands partly off a terminal is fed through the metal beside it
for level, (name, spec, rating) in enumerate(CUTS):
    for polygon in net_cuts[level].each():
        box = polygon.bbox()
        lower = network.node()
        upper = network.node()
        amount = microamps(rating)
        network.arc(lower, upper, amount, amount, ('cut', level, 1, (box.left, box.bottom, box.right, box.top)))
        for hub, grid in ((lower, grids[level]), (upper, grids[level + 1])):
            cells = [cell for cell in grid.each_cell(pya.Region(box)) if cell in grid.cells]
            if any(cell not in grid.terminal_cells for cell in cells):
                cells = [cell for cell in cells if cell not in grid.terminal_cells]
            for cell in cells:
                network.arc(grid.cells[cell], hub, UNBOUNDED, UNBOUNDED)


def element_name(kind, level):
    return (METALS if kind == 'metal' else CUTS)[level][0]


# capacity of one level alone: every other arc is joined, and the flow crosses only that level
def level_capacity(kind, level):
    parent = list(range(len(network.adjacent)))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    own = []
    for arc in range(0, len(network.target), 2):
        head, tail = network.target[arc + 1], network.target[arc]
        mark = network.kind[arc]
        if mark is not None and mark[0] == kind and mark[1] == level:
            own.append((head, tail, network.capacity[arc], network.capacity[arc + 1]))
        elif network.capacity[arc] > 0 or network.capacity[arc + 1] > 0:
            parent[root(head)] = root(tail)
    if root(source) == root(drain):
        return None
    reduced = Network()
    nodes = {}
    for head, tail, forward, backward in own:
        ends = []
        for node in (head, tail):
            key = root(node)
            if key not in nodes:
                nodes[key] = reduced.node()
            ends.append(nodes[key])
        if ends[0] != ends[1]:
            reduced.arc(ends[0], ends[1], forward, backward)
    if root(source) not in nodes or root(drain) not in nodes:
        return 0
    return reduced.max_flow(nodes[root(source)], nodes[root(drain)])


def describe(kind, level, amount):
    if kind == 'metal':
        return '%8.2f um' % (amount / (METALS[level][2] * 1000.0))
    return '%6d cuts' % round(amount / (CUTS[level][2] * 1000.0))


lowest = min(level for level in range(len(METALS)) if not terminals[level].is_empty() or level == label_level)
highest = max(level for level in range(len(METALS)) if not net[level].is_empty())
for level in range(lowest, highest + 1):
    for kind in ('metal', 'cut'):
        if kind == 'cut' and level == highest:
            continue
        name = element_name(kind, level)
        amount = level_capacity(kind, level)
        if amount is None:
            print('%-10s bypassed' % name)
            continue
        verdict = 'ok' if amount >= microamps(current) else 'short'
        print('%-10s %s  %8.2f mA  %7.2f mA  %s' % (name, describe(kind, level, amount), amount / 1000.0, current,
                                                     verdict))

# the weakest place: the least cut through every level at once
capacity = network.max_flow(source, drain)
if capacity == 0:
    fail('no path from label %s down to a %s terminal' % (net_label, device_name))
if capacity >= UNBOUNDED:
    fail('label %s is joined to the %s terminal by no wire or cut' % (net_label, device_name))
reached = network.source_side(source)
parts = {}
for arc in range(len(network.target)):
    mark = network.kind[arc]
    if mark is None or not reached[network.target[arc ^ 1]] or reached[network.target[arc]]:
        continue
    kind, level, size, edge = mark
    key = (0 if kind == 'metal' else 1, level)
    total, box = parts.get(key, (0, pya.Box()))
    parts[key] = (total + size, box + pya.Box(*edge))
names = []
for key in sorted(parts, key=lambda item: (item[1], item[0])):
    kind = 'metal' if key[0] == 0 else 'cut'
    total, box = parts[key]
    if kind == 'metal':
        amount = microamps(METALS[key[1]][2] * total * dbu)
    else:
        amount = microamps(CUTS[key[1]][2] * total)
    name = element_name(kind, key[1])
    names.append(name)
    print('across     %s %s  %8.2f mA  at %.3f, %.3f to %.3f, %.3f' % (
        name, describe(kind, key[1], amount).strip(), amount / 1000.0,
        box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
verdict = 'PASS' if capacity >= microamps(current) else 'FAIL'
print('weakest %s, %.2f mA for %.2f mA: %s' % ('+'.join(names), capacity / 1000.0, current, verdict))
sys.exit(0 if verdict == 'PASS' else 1)
