import sys

import pya

gds_path = globals()['gds']
out_path = globals()['out']
marked_path = globals()['marked']
report_path = globals()['report']

# text layers of the metals that a lead or an emitter strap can be on
TEXT = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25),
        (67, 0): (67, 25), (126, 0): (126, 25), (134, 0): (134, 25)}
PIN_METALS = {(134, 2): (134, 0), (126, 2): (126, 0)}
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
EMITTER_METAL = (10, 0)


class CutError(Exception):
    pass


def placements(layout, cell, trans):
    for inst in cell.each_inst():
        child = layout.cell(inst.cell_index)
        for element in inst.cell_inst.each_cplx_trans():
            yield child, trans * element


def find(layout, cell, name, trans=None):
    trans = trans or pya.ICplxTrans()
    for child, full in placements(layout, cell, trans):
        if child.basic_name() == name:
            yield child, full
        else:
            yield from find(layout, child, name, full)


def shapes_on(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return list(cell.shapes(index).each())


def pins(layout, spiral, trans):
    names = [(shape.text.position(), shape.text_string) for shape in shapes_on(layout, spiral, IND_TEXT)
             if shape.is_text()]
    found = {}
    for pin_spec, metal in PIN_METALS.items():
        for shape in shapes_on(layout, spiral, pin_spec):
            box = shape.bbox()
            for position, name in names:
                if box.contains(position) and name in ('LA', 'LB'):
                    found[name] = (box.transformed(trans), metal)
    if sorted(found) != ['LA', 'LB']:
        raise CutError('inductor2 at %s: the PCell has no LA and LB pins' % where(layout, trans))
    return found


def where(layout, trans):
    return '(%.3f, %.3f)' % (trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)


def lead_label(layout, top, pin, box, metal, trans):
    index = layout.find_layer(*TEXT[metal])
    names = set()
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and box.contains(shape.text.position()):
                names.add(shape.text_string)
    if not names:
        raise CutError('inductor2 at %s: lead %s has no label on %d/%d inside its pin %s'
                       % (where(layout, trans), pin, TEXT[metal][0], TEXT[metal][1],
                          box.to_dtype(layout.dbu)))
    if len(names) > 1:
        raise CutError('inductor2 at %s: lead %s has two labels, %s'
                       % (where(layout, trans), pin, ' and '.join(sorted(names))))
    return names.pop()


def sizes(spiral):
    values = spiral.pcell_parameters_by_name() if spiral.is_pcell_variant() else {}
    if not all(key in values for key in ('w', 's', 'd', 'nr_r')):
        raise CutError('inductor2 cell %s carries no PCell parameters; read it with the SG13_dev library'
                       % spiral.name)
    return [values['w'], values['s'], values['d'], values['nr_r']]


# the cut: the whole spiral with its feed lines goes, its pins' labels stay on the top cell's leads
def cut_spirals(layout, top):
    rows = []
    for spiral, trans in find(layout, top, 'inductor2'):
        size = sizes(spiral)
        row = ['spiral']
        for pin, (box, metal) in sorted(pins(layout, spiral, trans).items()):
            row.append(lead_label(layout, top, pin, box, metal, trans))
        row += [str(value) for value in size]
        row += ['%.3f' % (trans.disp.x * layout.dbu), '%.3f' % (trans.disp.y * layout.dbu)]
        rows.append(row)
    for cell in [cell for cell in layout.each_cell() if cell.basic_name() == 'inductor2']:
        layout.delete_cell(cell.cell_index())
    return rows


# a label on each npn13G2 emitter strap, which Magic leaves unconnected
def emitters(layout, top):
    marks = []
    for count, (npn, trans) in enumerate(find(layout, top, 'npn13G2')):
        values = npn.pcell_parameters_by_name() if npn.is_pcell_variant() else {}
        metal = layout.find_layer(*EMITTER_METAL)
        if 'Nx' not in values or metal is None or npn.bbox_per_layer(metal).empty():
            raise CutError('npn13G2 at %s: no PCell parameters or no emitter strap' % where(layout, trans))
        name = 'zz_emitter_%d' % (count + 1)
        centre = npn.bbox_per_layer(metal).transformed(trans).center()
        outline = npn.dbbox().transformed(trans.to_itrans(layout.dbu))
        place = ['%.3f' % value for value in (outline.left, outline.bottom, outline.right, outline.top)]
        marks.append((pya.Text(name, pya.Trans(centre.x, centre.y)), ['npn', name, str(values['Nx'])] + place))
    return marks


def main():
    layout = pya.Layout()
    layout.read(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CutError('%s: %d top cells, one expected' % (gds_path, len(tops)))
    top = tops[0]
    rows = cut_spirals(layout, top)
    marks = emitters(layout, top)
    top.flatten(-1, True)

    # the ties' sub! labels go, because Magic's resistance extraction crashes on them
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for text in [text for text in shapes.each(pya.Shapes.STexts) if text.text_string == 'sub!']:
            shapes.erase(text)
    layout.write(out_path)

    # the marked copy only names the emitter nets; Magic's resistance extraction crashes on it
    text = layout.layer(*TEXT[EMITTER_METAL])
    for label, row in marks:
        top.shapes(text).insert(label)
        rows.append(row)
    layout.write(marked_path)
    with open(report_path, 'w') as handle:
        handle.write('top %s\n' % top.name)
        for row in rows:
            handle.write(' '.join(row) + '\n')


try:
    main()
except CutError as problem:
    sys.stderr.write('extract: %s\n' % problem)
    sys.exit(1)
