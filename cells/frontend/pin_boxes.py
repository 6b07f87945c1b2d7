# cells/frontend/pin_boxes.py -- the pin shapes of a GDS top cell (KLayout batch): for every label of the top cell,
# the box of the pin-purpose shape (datatype 2, as Magic writes a port) on the label's layer that holds the label
# point, or the label point itself when there is none. -rd gds, cell, result. Writes "name layer x1 y1 x2 y2" (um).
# The front-end top lands its joins and stacks on these boxes (a pin label is only a point).
import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
out = []
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in c.shapes(li).each():
        if not s.is_text():
            continue
        t = s.dtext
        box = pya.DBox(t.x, t.y, t.x, t.y)
        lp = ly.find_layer(info.layer, 2)
        if lp is not None:
            for p in c.shapes(lp).each():
                b = p.dbbox()
                if not p.is_text() and b.contains(pya.DPoint(t.x, t.y)):
                    box = b
                    break
        out.append("%s %d %.3f %.3f %.3f %.3f" % (t.string, info.layer, box.left, box.bottom, box.right, box.top))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
