# flow/layout/pex_cut.py -- the layout the R+C extraction sees (KLayout Python, run by pex.tcl): the drawn GDS
# with every modelled line strip removed from TopMetal2 (the line keeps its own RLGC model, re-inserted between
# its end nodes) and a TopMetal2 label (134/25) with the schematic node name just beyond each end of each strip,
# so the extracted end nets carry the schematic's names. Input (-rd): gds, cell, cuts (lines
# "inst x1 y1 x2 y2 dir node_a node_b": a = the end the strip starts from), out.
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
tm2 = ly.find_layer(134, 0)
txt = ly.layer(134, 25)
D = {"E": (1, 0), "W": (-1, 0), "N": (0, 1), "S": (0, -1)}
cutreg = pya.Region()
labels = []
for line in open(cuts):
    t = line.split()
    if len(t) < 8:
        continue
    inst, x1, y1, x2, y2, d, na, nb = t[0], float(t[1]), float(t[2]), float(t[3]), float(t[4]), t[5], t[6], t[7]
    b = pya.DBox(x1, y1, x2, y2)
    cutreg.insert(b.to_itype(dbu))
    dx, dy = D[d]
    cx, cy = b.center().x, b.center().y
    # start end (node a) and far end (node b), 0.5 um outside the strip
    ha = (b.width() / 2 + 0.5) if dx else (b.height() / 2 + 0.5)
    labels.append((na, cx - dx * ha, cy - dy * ha))
    labels.append((nb, cx + dx * ha, cy + dy * ha))
# flatten TopMetal2 of the top cell and subtract the strips (device cells have no TopMetal2)
r = pya.Region(top.shapes(tm2)) - cutreg
top.shapes(tm2).clear()
top.shapes(tm2).insert(r)
for n, x, y in labels:
    top.shapes(txt).insert(pya.Text(n, pya.Trans(pya.Point(int(round(x / dbu)), int(round(y / dbu))))))
ly.write(out)
