# cells/balun/balun_oct.py -- the balun's octagonal rings (KLayout batch, run by balun.mag.tcl): one cell with the
# primary ring on TopMetal2 (134/0) and the secondary ring on TopMetal1 (126/0), same outline (flat to flat =
# outer, width = width), each opened by a slot of width gap on its own side (popen for TopMetal2, sopen for
# TopMetal1: N E S W). Vertices on the 5 nm grid, symmetric, so every slanted edge is exactly 45 degrees.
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
def slot(side):
    g = gap / 2.0
    box = {"S": pya.DBox(-g, -outer, g, 0.0), "N": pya.DBox(-g, 0.0, g, outer),
           "W": pya.DBox(-outer, -g, 0.0, g), "E": pya.DBox(0.0, -g, outer, g)}[side]
    return pya.Region(box.to_itype(ly.dbu))
ring = octagon(outer) - octagon(outer - 2.0 * width)
c.shapes(ly.layer(134, 0)).insert(ring - slot(popen))
c.shapes(ly.layer(126, 0)).insert(ring - slot(sopen))
ly.write(out)
