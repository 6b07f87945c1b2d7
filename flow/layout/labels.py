# flow/layout/labels.py -- pin labels and bounding box of a GDS top cell (KLayout batch), for placing it as a
# child of a bigger cell (the front-end top). -rd gds, cell, result. Writes "bbox x1 y1 x2 y2" and one line
# "name layer datatype x y" per text of the top cell (um).
import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
b = c.dbbox()
out = ["bbox %.3f %.3f %.3f %.3f" % (b.left, b.bottom, b.right, b.top)]
for li in ly.layer_indexes():
    info = ly.get_info(li)
    for s in c.shapes(li).each():
        if s.is_text():
            t = s.dtext
            out.append("%s %d %d %.3f %.3f" % (t.string, info.layer, info.datatype, t.x, t.y))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
