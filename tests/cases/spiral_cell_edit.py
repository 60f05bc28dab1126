import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
for index in layout.layer_indexes():
    shapes = top.shapes(index)
    for text in list(shapes.each(pya.Shapes.STexts)):
        if text.text_string != name:
            continue
        if action == 'drop':
            shapes.erase(text)
        elif action == 'raise':
            moved = text.dtext.moved(pya.DVector(0, 20))
            shapes.erase(text)
            shapes.insert(moved)
        elif action == 'twice':
            shapes.insert(pya.DText(name + '_other', text.dtext.trans))
layout.write(out)
