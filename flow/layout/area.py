# flow/layout/area.py -- bounding box of a GDS top cell (KLayout batch), for the area row (issue #7).
#   klayout -b -r area.py -rd gds=F.gds -rd cell=TOP -rd result=OUT
# Writes "x1 y1 x2 y2" in um (the top cell's bounding box over every layer; pads are not part of the top cell).
import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
if c is None:
    raise RuntimeError("no cell %s in %s" % (cell, gds))
b = c.dbbox()
if b.empty():
    raise RuntimeError("cell %s is empty" % cell)
with open(result, "w") as f:
    f.write("%.3f %.3f %.3f %.3f\n" % (b.left, b.bottom, b.right, b.top))
