# Centreline of the kit's inductor2 PCell, as the SG13_dev library draws it.
#
#   klayout -zz -r tests/cases/inductor2_segments.py -rd w=8 -rd s=2.1 -rd d=100 -rd nr=1 -rd out=FILE
#
# (w, s, d in micrometres, KLAYOUT_PATH set to the kit's klayout folder.) Every
# TopMetal2 and TopMetal1 shape of the PCell is a track of width w: a path (its
# spine is the centreline) or a polygon whose vertices pair up across the
# track (inner and outer corner, or the two ends of a cap). The pieces are
# chained from pin LA to pin LB, joined where their centrelines cross, and
# written one segment a line: x1 y1 x2 y2 width layer kind (um; layer tm2 or
# tm1; kind lead for the feed lines from the pins, else turn).
import math

import pya

W = float(globals().get('w', '2'))
S = float(globals().get('s', '2.1'))
D = float(globals().get('d', '15.48'))
NR = int(globals().get('nr', '1'))
OUT = globals().get('out', 'build/tests/inductor2_segments.txt')

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
cell = layout.create_cell('inductor2', 'SG13_dev',
                          {'w': '%gu' % W, 's': '%gu' % S, 'd': '%gu' % D, 'nr_r': NR})
if cell is None:
    raise SystemExit('no inductor2 PCell in SG13_dev')

LAYERS = {'tm2': (134, 0), 'tm1': (126, 0)}


def dist(p, q):
    return math.hypot(p[0] - q[0], p[1] - q[1])


def polygon_centreline(points, width):
    """midpoints of the vertex pairs k, r - k that lie one track width apart"""
    n = len(points)
    best = None
    for r in range(1, n, 2):
        pairs = [(k % n, (r - k) % n) for k in range((r + 1) // 2, (r + 1) // 2 + n // 2)]
        # caps are w long, 45 degree corners w / cos(22.5), square ones w sqrt(2)
        score = sum(min(abs(dist(points[a], points[b]) - width * f) for f in (1, 1 / math.cos(math.pi / 8), math.sqrt(2))) ** 2
                    for a, b in pairs)
        if best is None or score < best[0]:
            best = (score, pairs)
    return [((points[a][0] + points[b][0]) / 2, (points[a][1] + points[b][1]) / 2) for a, b in best[1]]


pieces = []
for name, (layer, datatype) in LAYERS.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    for shape in cell.shapes(index).each():
        if shape.is_path():
            line = [(p.x, p.y) for p in shape.dpath.each_point()]
        elif shape.is_box() or shape.is_polygon():
            polygon = shape.dpolygon
            line = polygon_centreline([(p.x, p.y) for p in polygon.each_point_hull()], W)
        else:
            continue
        kind = 'lead' if min(p[1] for p in line) < 0.5 else 'turn'
        pieces.append({'line': line, 'layer': name, 'kind': kind})


def intersection(p, u, q, v):
    cross = u[0] * v[1] - u[1] * v[0]
    if abs(cross) < 1e-9:
        return None
    t = ((q[0] - p[0]) * v[1] - (q[1] - p[1]) * v[0]) / cross
    return (p[0] + t * u[0], p[1] + t * u[1])


# start at pin LA (the lead on the left), its pin end first
leads = [p for p in pieces if p['kind'] == 'lead']
start = min(leads, key=lambda p: min(x for x, y in p['line']))
line = sorted(start['line'], key=lambda p: p[1])
path = [(line, start)]
used = {id(start)}
while len(used) < len(pieces):
    end = path[-1][0][-1]
    candidates = []
    for piece in pieces:
        if id(piece) in used:
            continue
        for forward in (True, False):
            points = piece['line'] if forward else piece['line'][::-1]
            candidates.append((dist(end, points[0]), points, piece))
    gap, points, piece = min(candidates, key=lambda c: c[0])
    if gap > 3 * W + 2 * S:
        raise SystemExit('broken track at %s, nearest piece %.3f um away' % (end, gap))
    used.add(id(piece))
    last = path[-1][0]
    u = (last[-1][0] - last[-2][0], last[-1][1] - last[-2][1])
    v = (points[1][0] - points[0][0], points[1][1] - points[0][1])
    joint = intersection(last[-1], u, points[0], v)
    if joint is not None and dist(joint, last[-1]) < 2 * W + S and dist(joint, points[0]) < 2 * W + S:
        last[-1] = joint
        points = [joint] + list(points[1:])
    elif joint is None and abs(u[0] * (points[0][1] - last[-1][1]) - u[1] * (points[0][0] - last[-1][0])) < 1e-6 * math.hypot(*u) \
            and u[0] * (points[0][0] - last[-1][0]) + u[1] * (points[0][1] - last[-1][1]) < 0:
        # the next piece starts behind this one's end on the same line: the two
        # overlap over a via array, and the current changes layer in its middle
        middle = ((last[-1][0] + points[0][0]) / 2, (last[-1][1] + points[0][1]) / 2)
        last[-1] = middle
        points = [middle] + list(points[1:])
    elif dist(last[-1], points[0]) > 1e-6:
        points = [last[-1]] + list(points)
    path.append((list(points), piece))

# segments, with collinear runs of one layer merged
segments = []
for points, piece in path:
    for a, b in zip(points, points[1:]):
        if dist(a, b) < 1e-6:
            continue
        if segments:
            pa, pb, layer, kind = segments[-1]
            u = (pb[0] - pa[0], pb[1] - pa[1])
            v = (b[0] - a[0], b[1] - a[1])
            if layer == piece['layer'] and kind == piece['kind'] and dist(pb, a) < 1e-6 \
                    and abs(u[0] * v[1] - u[1] * v[0]) < 1e-9 * dist(pa, pb) * dist(a, b) + 1e-12 \
                    and u[0] * v[0] + u[1] * v[1] > 0:
                segments[-1] = (pa, b, layer, kind)
                continue
        segments.append((a, b, piece['layer'], piece['kind']))

with open(OUT, 'w') as handle:
    handle.write('# inductor2 w=%g s=%g d=%g nr_r=%d centreline from LA to LB: x1 y1 x2 y2 width layer kind (um)\n'
                 % (W, S, D, NR))
    for a, b, layer, kind in segments:
        handle.write('%.4f %.4f %.4f %.4f %g %s %s\n' % (a[0], a[1], b[0], b[1], W, layer, kind))
