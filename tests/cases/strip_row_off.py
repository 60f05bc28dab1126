# deliberate test bug: a copy of the built cascode cell without the row of Via1 on the Q2 collector strip,
# so that the whole out current must cross the strip's top edge in Metal1
import pya

source = globals().get('gds', 'build/gds/cascode_cell.gds')
out_path = globals().get('out', 'build/tests/vias/strip_row_off.gds')

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
metal1 = layout.find_layer(8, 0)
via1 = layout.find_layer(19, 0)

# q2 is the upper npn13G2; its collector strip is its highest Metal1 shape
devices = [inst for inst in top.each_inst() if inst.cell.basic_name() == 'npn13G2' or inst.cell.name.startswith('npn13G2')]
if len(devices) != 2:
    raise SystemExit('strip_row_off: %d npn13G2 instances, 2 expected' % len(devices))
q2 = max(devices, key=lambda inst: inst.dbbox().top)
strip = max((shape.dbbox().transformed(q2.dcplx_trans) for shape in q2.cell.shapes(metal1).each()),
            key=lambda box: box.top)

removed = [shape for shape in top.shapes(via1).each() if strip.contains(shape.dbbox().p1) and strip.contains(shape.dbbox().p2)]
for shape in removed:
    top.shapes(via1).erase(shape)
layout.write(out_path)
print('strip_row_off: %d cuts taken off the strip at %s' % (len(removed), strip))
