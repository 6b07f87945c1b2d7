# cells/balun/balun_oct.py -- the balun's octagonal ring (KLayout batch, run by balun.mag.tcl): one cell with the
# same ring on TopMetal2 (134/0) and TopMetal1 (126/0), flat to flat = outer, width = width, opened at the south
# by a slot of width gap. Vertices on the 5 nm grid, symmetric, so every slanted edge is exactly 45 degrees.
import math
import pya
outer = float(outer); width = float(width); gap = float(gap)
ly = pya.Layout()
ly.dbu = 0.001
c = ly.create_cell(cell)
def snap(v):
    return round(v / 0.005) * 0.005
def octagon(d):
    a = d / 2.0
    b = snap(a * math.tan(math.pi / 8.0))
    a = snap(a)
    pts = [(a, -b), (a, b), (b, a), (-b, a), (-a, b), (-a, -b), (-b, -a), (b, -a)]
    return pya.Region(pya.DPolygon([pya.DPoint(x, y) for x, y in pts]).to_itype(ly.dbu))
ring = octagon(outer) - octagon(outer - 2.0 * width)
slot = pya.Region(pya.DBox(-gap / 2.0, -outer, gap / 2.0, 0.0).to_itype(ly.dbu))
ring = ring - slot
for l in (ly.layer(134, 0), ly.layer(126, 0)):
    c.shapes(l).insert(ring)
ly.write(out)
