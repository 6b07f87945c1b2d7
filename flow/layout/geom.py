# flow/layout/geom.py -- measure drawn microstrips in a GDS (KLayout Python, run by geom.tcl).
# Input (-rd): gds, cell, lines = file of "inst x y dir" (where each line starts and which way it runs; the
# numbers come from the layout script and only say where to look), grid = scan step um, spacing_um, margin_um.
# For each line, from the GDS alone:
#   width_um   TopMetal2 cross-section at 1/2 of the strip
#   len_um     distance from the start along dir while the cross-section keeps that width (+-grid)
#   space_um   lateral gap from the line body to any other TopMetal2 (capped at spacing_um + 1: "enough")
#   gnd_cov    fraction of the strip widened by margin_um per side that has Metal1 (the ground) under it
# Bent lines (ms_path): the hint lists one direction per leg ("inst x y E N E"); each straight run is measured as
# above up to its bend's w x w corner square, and len_um = sum of the runs + w per bend (centreline length of a
# 50 % mitred bend, /work/brief/bent_lines.md). Spacing and ground are held per run / over runs + corner squares.
# Output lines: "inst width_um len_um space_um gnd_cov x1 y1 x2 y2" (bbox of the strip as measured), and in
# <result>.strips: "inst sx sy sdir ex ey edir nbends box..." (start/end centre points, the run boxes and corner
# squares: what pex_cut.py removes)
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

def measure_run(x0, y0, dx, dy):
    # one straight run from (x0, y0) (on its centreline) along (dx, dy): width, length to where the
    # cross-section stops being that width (step, then bisection to 1 nm), centre across, None if no strip
    w, bb = cut(x0 + dx * 0.25, y0 + dy * 0.25, dx, dy)
    if w == 0:
        return None
    centre = ((bb.top + bb.bottom) / 2) if dx else ((bb.left + bb.right) / 2)
    def width_at(s):
        return cut(x0 + dx * s, y0 + dy * s, dx, dy)[0]
    s = 0.5 * step
    while abs(width_at(s) - w) <= 0.002:
        s += step
    lo, hi = max(s - step, 0.0), s
    while hi - lo > 0.001:
        mid = (lo + hi) / 2
        if abs(width_at(mid) - w) > 0.002:
            hi = mid
        else:
            lo = mid
    return w, lo, centre

def run_box(x0, y0, dx, dy, length, w, centre):
    if dx:
        xa, xb = sorted([x0, x0 + dx * length]); return pya.DBox(xa, centre - w / 2, xb, centre + w / 2)
    ya, yb = sorted([y0, y0 + dy * length]); return pya.DBox(centre - w / 2, ya, centre + w / 2, yb)

def lateral_space(box, dx, dy, w, others):
    # largest lateral growth of the run's body (the run without w + spacing at each end: junctions, pads and
    # bends sit there by design) that touches no other TopMetal2 (bisection, 0.01 um); -1 if the run is too short
    excl = w + spacing
    length = box.width() if dx else box.height()
    if length <= 2 * excl:
        return -1.0
    body = box.enlarged(-excl * abs(dx), -excl * abs(dy))
    grown = lambda g: pya.Region(body.enlarged(g * abs(dy), g * abs(dx)).to_itype(dbu))
    lo2, hi2 = 0.0, spacing + 1.0
    if (grown(hi2) & others).is_empty():
        return spacing + 1.0
    while hi2 - lo2 > 0.01:
        m = (lo2 + hi2) / 2
        if (grown(m) & others).is_empty():
            lo2 = m
        else:
            hi2 = m
    return lo2

out = []
strips = []
for line in open(lines):
    t = line.split()
    if len(t) < 4:
        continue
    inst, x0, y0, dirs = t[0], float(t[1]), float(t[2]), t[3:]
    # walk the runs: a straight line has one direction; a bent one (ms_path) lists the direction of each leg.
    # A run ends at its bend's corner square: the corner point lies w/2 further on, the next run starts w/2 past it.
    runs = []       # (box, dx, dy)
    squares = []
    total = 0.0
    x, y = x0, y0
    w = 0.0
    ok = True
    for k, d in enumerate(dirs):
        dx, dy = D[d]
        m = measure_run(x, y, dx, dy)
        if m is None:
            ok = False
            break
        wk, length, centre = m
        if k == 0:
            w = wk
            # the start sits on the strip's centreline
            if dx: y = centre
            else: x = centre
        elif abs(wk - w) > 0.002:
            ok = False
            break
        runs.append((run_box(x, y, dx, dy, length, w, centre), dx, dy))
        total += length
        if dx: y = centre
        else: x = centre
        ex, ey = x + dx * length, y + dy * length
        if k < len(dirs) - 1:
            # corner point and its w x w square; the next run starts at the square's far edge
            px, py = ex + dx * w / 2, ey + dy * w / 2
            squares.append(pya.DBox(px - w / 2, py - w / 2, px + w / 2, py + w / 2))
            total += w
            nx, ny = D[dirs[k + 1]]
            x, y = px + nx * w / 2, py + ny * w / 2
        else:
            x, y = ex, ey
    if not ok or w == 0:
        out.append("%s 0 0 0 0 0 0 0 0" % inst)
        continue
    whole = pya.Region()
    for b, _, _ in runs:
        whole.insert(b.to_itype(dbu))
    for b in squares:
        whole.insert(b.to_itype(dbu))
    whole.merge()
    # spacing: per run, against all TopMetal2 but that run (other runs of the same line count: a meander's
    # parallel legs couple like any neighbour)
    space = -1.0
    for b, dx, dy in runs:
        sp = lateral_space(b, dx, dy, w, tm2 - pya.Region(b.to_itype(dbu)))
        if sp >= 0:
            space = sp if space < 0 else min(space, sp)
    wide = pya.Region()
    for b, dx, dy in runs:
        wide.insert(b.enlarged(margin * abs(dy), margin * abs(dx)).to_itype(dbu))
    for b in squares:
        wide.insert(b.enlarged(margin, margin).to_itype(dbu))
    wide.merge()
    cov = (wide & m1).area() / max(wide.area(), 1)
    bb = whole.bbox().to_dtype(dbu)
    out.append("%s %.3f %.3f %.3f %.4f %.3f %.3f %.3f %.3f" % (inst, w, total, space, cov,
                                                          bb.left, bb.bottom, bb.right, bb.top))
    # for the extraction cut (pex_cut.py): start point + direction, end point + direction, the boxes
    b0, dx0, dy0 = runs[0]
    sx, sy = (x0, b0.center().y) if dx0 else (b0.center().x, y0)
    boxes = " ".join("%.3f %.3f %.3f %.3f" % (b.left, b.bottom, b.right, b.top) for b in [r[0] for r in runs] + squares)
    strips.append("%s %.3f %.3f %s %.3f %.3f %s %d %s" % (inst, sx, sy, dirs[0], x, y, dirs[-1], len(dirs) - 1, boxes))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
with open(result + ".strips", "w") as f:
    f.write("\n".join(strips) + "\n")
