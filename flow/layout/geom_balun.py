# flow/layout/geom_balun.py -- measure a drawn single-turn balun in a GDS (KLayout Python, run by geom_balun.tcl).
# Input (-rd): gds, cell, cx, cy (winding centre), outer (model flat-to-flat, only to size the window), popen,
# sopen (opening sides N E S W of TopMetal2 and TopMetal1), result.
# The GDS may be the balun cell or the front-end top (flattened): everything is measured in a window around the
# winding, so the leads are followed into the top's joins and up to the block pins they land on.
# For each winding layer (TopMetal2 134/0 = primary, TopMetal1 126/0 = secondary), from the GDS alone:
#   turns     pieces of the layer crossed by the ray from the centre east (or north when the opening is east)
#   width     width of the piece on that ray
#   outer     flat-to-flat extent across the centre, perpendicular to the opening side
#   gap_ring  opening of the ring on its opening side (between the two pieces crossed in the ring's middle line)
#   gap_lead  space between the two leads halfway out
#   lead_a lead_b  length of each straight lead from the ring's outer edge outwards, as long as its cross-section
#             stays exactly the winding width (a join of the same width continues it; a block pin of another
#             width ends it)
#   pieces    connected pieces of the layer in the winding's window that touch the ring
#   vias      TopVia2 (133/0) cuts touching the primary ring piece (must be 0: the windings are DC separate)
# Output lines: "layer turns width outer gap_ring gap_lead lead_a lead_b pieces vias"
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
cx = round(float(cx), 3); cy = round(float(cy), 3); outer = float(outer)
R = outer / 2.0
win = pya.DBox(cx - R - 80, cy - R - 80, cx + R + 80, cy + R + 80)
def region(l, d):
    li = ly.find_layer(l, d)
    r = pya.Region()
    if li is not None:
        r = pya.Region(top.begin_shapes_rec_overlapping(li, win))
    return (r & pya.Region(win.to_itype(dbu))).merged()
def cut(reg, p1, p2):
    return sorted([p.bbox().to_dtype(dbu) for p in (reg & pya.Region(pya.DBox(p1, p2).to_itype(dbu))).each()],
                  key=lambda b: (b.left, b.bottom))
# unit vectors: d = outwards through the opening, t = along the opening side
D = {"S": (0, -1), "N": (0, 1), "E": (1, 0), "W": (-1, 0)}
def pt(a, b, d, t):
    # point at distance a along d and b along t from the centre
    return pya.DPoint(cx + a * d[0] + b * t[0], cy + a * d[1] + b * t[1])
def line_cut(reg, a, d, t, half=1000.0):
    # pieces crossed by the line at distance a along d (spanning t), as (lo, hi) intervals along t
    p1 = pt(a, -half, d, t); p2 = pt(a, half, d, t)
    lo = pya.DPoint(min(p1.x, p2.x), min(p1.y, p2.y)); hi = pya.DPoint(max(p1.x, p2.x), max(p1.y, p2.y))
    # a cut 2 dbu thick (a thinner one can round to nothing on the 1 nm database grid)
    lo = pya.DPoint(lo.x - 0.002 * abs(d[0]), lo.y - 0.002 * abs(d[1]))
    hi = pya.DPoint(hi.x + 0.002 * abs(d[0]), hi.y + 0.002 * abs(d[1]))
    out = []
    for b in cut(reg, lo, hi):
        if t[0]:
            out.append(((b.left - cx) * t[0], (b.right - cx) * t[0]))
        else:
            out.append(((b.bottom - cy) * t[1], (b.top - cy) * t[1]))
    return sorted([(min(a_, b_), max(a_, b_)) for a_, b_ in out])
def width_at(reg, a, d, t, b0):
    # width (along t) of the piece at distance a along d that contains offset b0 along t
    for lo, hi in line_cut(reg, a, d, t, 200.0):
        if lo - 1e-3 <= b0 <= hi + 1e-3:
            return hi - lo
    return 0.0
vias = region(133, 0)
out = []
for name, (l, dt), side in (("TopMetal2", (134, 0), popen), ("TopMetal1", (126, 0), sopen)):
    reg = region(l, dt)
    d = D[side]
    if d[0] == 0:
        t = (1, 0)
    else:
        t = (0, 1)
    # the winding: the piece the ray from the centre (perpendicular to the opening direction) meets first; every
    # figure below is measured on it alone (other blocks' or the top's shapes in the window are not the balun)
    first = [iv for iv in line_cut(reg, 0.0, d, t, R + 40) if iv[0] > 0][:1]
    probe = pya.Region()
    for iv in first:
        p = pt(0.0, (iv[0] + iv[1]) / 2.0, d, t)
        probe.insert(pya.DBox(p.x - 0.01, p.y - 0.01, p.x + 0.01, p.y + 0.01).to_itype(dbu))
    full = reg
    reg = reg.interacting(probe)
    ray = [iv for iv in line_cut(reg, 0.0, d, t, R + 40) if iv[0] > 0]
    turns = len(ray)
    width = (ray[-1][1] - ray[-1][0]) if ray else 0.0
    neg = [iv for iv in line_cut(reg, 0.0, d, t, R + 40) if iv[1] < 0]
    outer_m = (ray[-1][1] - neg[0][0]) if ray and neg else 0.0
    r = outer_m / 2.0
    s = line_cut(reg, r - width / 2.0, d, t, R)
    gap_ring = min([s[i + 1][0] - s[i][1] for i in range(len(s) - 1)] or [0.0])
    # leads: centre offsets along t from the two pieces just outside the ring
    s = line_cut(reg, r + 0.5, d, t, R)
    leads = [((lo + hi) / 2.0) for lo, hi in s if abs((lo + hi) / 2.0) < R]
    lead_len = []
    for b0 in (sorted(leads)[:1] + sorted(leads)[-1:]) if len(leads) >= 2 else []:
        a = r
        step = 0.05
        while a < r + 120 and abs(width_at(reg, a + step / 2, d, t, b0) - width) < 0.01:
            a += step
        lead_len.append(a - r)
    while len(lead_len) < 2:
        lead_len.append(0.0)
    half = r + min(lead_len) / 2.0
    s = line_cut(reg, half, d, t, R)
    gap_lead = min([s[i + 1][0] - s[i][1] for i in range(len(s) - 1)] or [0.0])
    # pieces touching the ring's middle line (the winding) and TopVia2 on the primary ring
    ringline = pya.Region()
    for iv in ray:
        p = pt(0.0, (iv[0] + iv[1]) / 2.0, d, t)
        ringline.insert(pya.DBox(p.x - 0.01, p.y - 0.01, p.x + 0.01, p.y + 0.01).to_itype(dbu))
    wind = reg.interacting(ringline)
    # connectivity: the pieces of the layer met at the middle of each of the ring's sides but its opening side
    # (an intact winding is one piece; a cut anywhere splits it)
    mids = pya.Region()
    rm = r - width / 2.0
    for sd in D.values():
        if sd == d:
            continue
        mids.insert(pya.DBox(cx + rm * sd[0] - 0.01, cy + rm * sd[1] - 0.01, cx + rm * sd[0] + 0.01, cy + rm * sd[1] + 0.01).to_itype(dbu))
    pieces = full.interacting(mids).count()
    near = pya.Region(pya.DBox(cx - R - 12, cy - R - 2, cx + R + 12, cy + R + 2).to_itype(dbu))
    nv = (vias & near).interacting(wind).count() if name == "TopMetal2" else 0
    out.append("%s %d %.3f %.3f %.3f %.3f %.3f %.3f %d %d" % (name, turns, width, outer_m, gap_ring, gap_lead,
                                                              lead_len[0], lead_len[1], pieces, nv))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
