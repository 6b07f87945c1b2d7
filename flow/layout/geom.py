# flow/layout/geom.py -- measure drawn microstrips in a GDS (KLayout Python, run by geom.tcl).
# Input (-rd): gds, cell, lines = file of "inst x y dir" (where each line starts and which way it runs; the
# numbers come from the layout script and only say where to look), grid = scan step um, spacing_um, margin_um.
# For each line, from the GDS alone:
#   width_um   TopMetal2 cross-section at 1/2 of the strip
#   len_um     distance from the start along dir while the cross-section keeps that width (+-grid)
#   space_um   lateral gap from the line body to any other TopMetal2 (capped at spacing_um + 1: "enough")
#   gnd_cov    fraction of the strip widened by margin_um per side that has Metal1 (the ground) under it
# Output lines: "inst width_um len_um space_um gnd_cov x1 y1 x2 y2" (the strip as measured; pex cuts it out)
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
def region(l, d):
    li = ly.find_layer(l, d)
    r = pya.Region()
    if li is not None:
        r = pya.Region(top.begin_shapes_rec(li))
    return r.merged()
tm2 = region(134, 0)            # TopMetal2.drawing
m1 = region(8, 0)               # Metal1.drawing
step = float(grid)
spacing = float(spacing_um)
margin = float(margin_um)
D = {"E": (1, 0), "W": (-1, 0), "N": (0, 1), "S": (0, -1)}

def cut(x, y, dx, dy, half=200.0):
    # TopMetal2 width across the direction of travel at (x, y): the piece of a thin cut through (x,y)
    if dx:   # horizontal line: vertical cut
        b = pya.DBox(x - 0.001, y - half, x + 0.001, y + half)
    else:
        b = pya.DBox(x - half, y - 0.001, x + half, y + 0.001)
    r = tm2 & pya.Region(b.to_itype(dbu))
    for p in r.each():
        bb = p.bbox().to_dtype(dbu)
        if bb.contains(pya.DPoint(x, y)) or (bb.left <= x <= bb.right and bb.bottom <= y <= bb.top):
            return (bb.height() if dx else bb.width()), bb
    return 0.0, None

out = []
for line in open(lines):
    t = line.split()
    if len(t) < 4:
        continue
    inst, x0, y0, d = t[0], float(t[1]), float(t[2]), t[3]
    dx, dy = D[d]
    # walk from the start until the width first settles (the start sits on the junction/pad edge)
    def width_at(s):
        return cut(x0 + dx * s, y0 + dy * s, dx, dy)
    # the strip width: cross-section a little way in (2 um: past any pad edge)
    w, bb = width_at(2.0)
    if w == 0:
        out.append("%s 0 0 0 0 0 0 0 0" % inst)
        continue
    centre = ((bb.top + bb.bottom) / 2) if dx else ((bb.left + bb.right) / 2)
    # length: first position (step resolution, then bisection to 1 nm) where the width changes
    s = 0.5 * step
    while True:
        ww, _ = width_at(s)
        if abs(ww - w) > 0.002:
            break
        s += step
    lo, hi = s - step, s
    while hi - lo > 0.001:
        mid = (lo + hi) / 2
        ww, _ = width_at(mid)
        if abs(ww - w) > 0.002:
            hi = mid
        else:
            lo = mid
    length = lo
    # the strip as drawn (from the measurements)
    if dx:
        xa, xb = sorted([x0, x0 + dx * length]); strip = pya.DBox(xa, centre - w / 2, xb, centre + w / 2)
    else:
        ya, yb = sorted([y0, y0 + dy * length]); strip = pya.DBox(centre - w / 2, ya, centre + w / 2, yb)
    si = pya.Region(strip.to_itype(dbu))
    # body: the strip without one width + spacing at each end (junctions and pads sit there by design)
    excl = w + spacing
    if length > 2 * excl:
        body = strip.enlarged(-excl * abs(dx), -excl * abs(dy))
        others = tm2 - si
        space = spacing + 1.0
        # largest lateral growth of the body that touches no other TopMetal2 (bisection, 0.01 um)
        lo2, hi2 = 0.0, spacing + 1.0
        grown = lambda g: pya.Region(body.enlarged(g * abs(dy), g * abs(dx)).to_itype(dbu))
        if not (grown(hi2) & others).is_empty():
            while hi2 - lo2 > 0.01:
                m = (lo2 + hi2) / 2
                if (grown(m) & others).is_empty():
                    lo2 = m
                else:
                    hi2 = m
            space = lo2
    else:
        space = -1.0    # too short to have a body: reported, not judged
    wide = pya.Region(strip.enlarged(margin * abs(dy), margin * abs(dx)).to_itype(dbu))
    cov = (wide & m1).area() / max(wide.area(), 1)
    out.append("%s %.3f %.3f %.3f %.4f %.3f %.3f %.3f %.3f" % (inst, w, length, space, cov,
                                                          strip.left, strip.bottom, strip.right, strip.top))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
