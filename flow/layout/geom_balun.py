# flow/layout/geom_balun.py -- measure a drawn single-turn balun in a GDS (KLayout Python, run by geom_balun.tcl).
# Input (-rd): gds, cell, cx, cy (winding centre), ylead (y of the lead pads), result.
# For each winding layer (TopMetal2 134/0 = primary, TopMetal1 126/0 = secondary), from the GDS alone:
#   turns     pieces of the layer crossed by the ray from the centre east (y = cy)
#   width     width of the east piece on that ray
#   outer     east edge of the east piece - west edge of the west piece (flat to flat)
#   gap_ring  opening of the ring at its south side (between the two pieces crossed at y = cy - outer/2 + width/2)
#   gap_lead  space between the two leads halfway down to their pads
#   nets      connected pieces of the layer within the cell (one winding = 1) and whether the other winding
#             layer touches it through a via (TopVia2 133/0 must be absent: the windings are DC separate)
# Output lines: "layer turns width outer gap_ring gap_lead pieces vias"
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
cx = float(cx); cy = float(cy); yl = float(ylead)
def region(l, d):
    li = ly.find_layer(l, d)
    r = pya.Region()
    if li is not None:
        r = pya.Region(top.begin_shapes_rec(li))
    return r.merged()
def pieces_on(reg, y, x1, x2):
    cut = reg & pya.Region(pya.DBox(x1, y - 0.0005, x2, y + 0.0005).to_itype(dbu))
    return sorted([p.bbox().to_dtype(dbu) for p in cut.each()], key=lambda b: b.left)
out = []
vias = region(133, 0).count()
for name, (l, d) in (("TopMetal2", (134, 0)), ("TopMetal1", (126, 0))):
    reg = region(l, d)
    east = [b for b in pieces_on(reg, cy, cx, cx + 1000) if b.left > cx]
    west = [b for b in pieces_on(reg, cy, cx - 1000, cx) if b.right < cx]
    turns = len(east)
    width = east[-1].width() if east else 0.0
    outer = (east[-1].right - west[0].left) if east and west else 0.0
    ysouth = cy - outer / 2.0 + width / 2.0
    s = pieces_on(reg, ysouth, cx - outer, cx + outer)
    gap_ring = min([s[i + 1].left - s[i].right for i in range(len(s) - 1)] or [0.0])
    ylm = (yl + cy - outer / 2.0) / 2.0
    s = pieces_on(reg, ylm, cx - outer, cx + outer)
    gap_lead = min([s[i + 1].left - s[i].right for i in range(len(s) - 1)] or [0.0])
    out.append("%s %d %.3f %.3f %.3f %.3f %d %d" % (name, turns, width, outer, gap_ring, gap_lead, reg.count(), vias))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
