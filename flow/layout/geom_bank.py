# flow/layout/geom_bank.py -- measure a drawn switch bank (throw pad, device column, emitter stacks, tab, and the
# kit PCell's emitter wiring) in a GDS, for the geometry check of models/bank.tbl (KLayout Python, run by geom.tcl).
# Input (-rd): gds, cell, marks = file of "inst type x y dir" (a point inside the throw pad and the direction of
# the pad's far edge, the edge away from the stub: only where to look), result.
# For each mark, from the GDS alone (um; counts per device stack):
#   pad_w     TopMetal2 width across the pad at each gap between two devices (the arm, stub and tab attach
#             elsewhere on the faces; the smallest cut is the pad's own width)
#   pad_l     TopMetal2 extent along the column through the pad's middle
#   arm_at stub_at   the two ms50 strips landing on the pad's west face (pieces of a cut 1 um west of the face):
#             the one nearer the mark is the arm; centreline distance from the far edge
#   ndev dev_at dev_pitch   npn13G2 instances whose Metal2 E strip lies under the pad: count, E-strip centre of
#             the one nearest the far edge (from that edge), spacing (all spacings must agree to 0.01 um)
#   tab_w tab_l   the TopMetal2 strip leaving the pad's east face at the arm: width, length up to where the width
#             changes or the metal ends
#   via2 via3 via4 tv1 tv2   cuts of each via layer over each device's E strip (min and max over the devices)
#   stk_w stk_l tm1_w   Metal3 plate over the E strip (across / along), TopMetal1 plate (across)
#   estrip_w estrip_l strap_n strap_w strap_l gap_c gap_b   from the device cell: Metal2 E strip, Metal1 straps
#             inside the E strip's y-range, their space to the Metal1 C strip (above) and B strip (below)
# Output: one line per mark "inst type key=value ..." (min/max for per-device counts as key_min / key_max).
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
def region(l, d, c=top):
    li = ly.find_layer(l, d)
    r = pya.Region()
    if li is not None:
        r = pya.Region(c.begin_shapes_rec(li))
    return r.merged()
tm2 = region(134, 0)
m3 = region(30, 0)
tm1 = region(126, 0)
vias = {"via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "tv1": (125, 0), "tv2": (133, 0)}
vreg = {k: pya.Region(top.begin_shapes_rec(ly.find_layer(*v))) if ly.find_layer(*v) is not None else pya.Region()
        for k, v in vias.items()}

def pieces(reg, box):
    return [p.bbox().to_dtype(dbu) for p in (reg & pya.Region(box.to_itype(dbu))).each()]

def hcut(x1, x2, y):
    return pieces(tm2, pya.DBox(x1, y - 0.001, x2, y + 0.001))

def vcut(x, y1, y2):
    return pieces(tm2, pya.DBox(x - 0.001, y1, x + 0.001, y2))

# npn13G2 device instances: their Metal2 E strip (10/0 in the device cell) in top coordinates
devs = []
for inst in top.each_inst():
    c = inst.cell
    if not c.name.lower().startswith("npn13g2"):
        continue
    e = region(10, 0, c)
    if e.is_empty():
        continue
    eb = e.bbox().transformed(inst.cplx_trans if hasattr(inst, "cplx_trans") else inst.trans).to_dtype(dbu)
    devs.append((eb, c, inst))

out = []
for line in open(marks):
    t = line.split()
    if len(t) < 5:
        continue
    inst, typ, mx, my, fdir = t[0], t[1], float(t[2]), float(t[3]), t[4]
    sgn = 1.0 if fdir == "N" else -1.0
    res = {}
    # pad column extent through the mark x (vertical cut)
    v = [b for b in vcut(mx, my - 400, my + 400) if b.bottom <= my <= b.top]
    if not v:
        out.append("%s %s error=no_pad_at_mark" % (inst, typ))
        continue
    pb = v[0]
    far = pb.top if sgn > 0 else pb.bottom
    res["pad_l"] = pb.height()
    # devices under the pad (E-strip centre inside the pad's y-range, strip overlapping the mark's x)
    mine = [d for d in devs if pb.bottom <= d[0].center().y <= pb.top and d[0].left <= mx <= d[0].right]
    mine.sort(key=lambda d: abs(far - d[0].center().y))
    res["ndev"] = len(mine)
    if not mine:
        out.append("%s %s error=no_devices" % (inst, typ))
        continue
    ys = [d[0].center().y for d in mine]
    res["dev_at"] = abs(far - ys[0])
    gaps = [abs(ys[i + 1] - ys[i]) for i in range(len(ys) - 1)]
    res["dev_pitch"] = gaps[0] if gaps else 0.0
    res["dev_pitch_spread"] = (max(gaps) - min(gaps)) if gaps else 0.0
    # pad width: horizontal cuts half way between devices, the pad piece containing the mark x
    ws = []
    west = None
    for i in range(len(ys) - 1):
        y = (ys[i] + ys[i + 1]) / 2
        for b in hcut(mx - 200, mx + 200, y):
            if b.left <= mx <= b.right:
                ws.append(b.width())
                if west is None or b.width() == min(ws):
                    west, east = b.left, b.right
    if not ws:
        out.append("%s %s error=no_pad_width" % (inst, typ))
        continue
    res["pad_w"] = min(ws)
    # strips landing on the west face: a vertical cut 1 um west of it, over the pad's y-range
    land = [b for b in vcut(west - 1.0, pb.bottom, pb.top)]
    land.sort(key=lambda b: abs(b.center().y - my))
    if len(land) < 2:
        out.append("%s %s error=arm_or_stub_missing" % (inst, typ))
        continue
    res["arm_at"] = abs(far - land[0].center().y)
    res["stub_at"] = abs(far - land[1].center().y)
    res["landing_w"] = min(land[0].height(), land[1].height())
    # tab: from the east face at the arm's y, east while the cross-section keeps its width
    ya = land[0].center().y
    def tab_width(x):
        for b in vcut(x, ya - 100, ya + 100):
            if b.bottom <= ya <= b.top:
                return b.height()
        return 0.0
    tw = tab_width(east + 0.25)
    x = east + 0.25
    while x < east + 500 and abs(tab_width(x + 0.25) - tw) <= 0.002 and tw > 0:
        x += 0.25
    lo, hi = x, x + 0.25
    while hi - lo > 0.001:
        m = (lo + hi) / 2
        if abs(tab_width(m) - tw) <= 0.002:
            lo = m
        else:
            hi = m
    res["tab_w"] = tw
    res["tab_l"] = lo - east
    # per-device stacks
    counts = {k: [] for k in vias}
    stk_w, stk_l, tm1_w = [], [], []
    for eb, c, di in mine:
        box = pya.DBox(eb.left - 1, eb.bottom - 1, eb.right + 1, eb.top + 1)
        for k in vias:
            counts[k].append((vreg[k] & pya.Region(box.to_itype(dbu))).count())
        p3 = [b for b in pieces(m3, box)]
        if p3:
            b = max(p3, key=lambda q: q.width() * q.height())
            stk_w.append(b.height()); stk_l.append(b.width())
        pt = [b for b in pieces(tm1, pya.DBox(eb.left - 1, eb.bottom - 3, eb.right + 1, eb.top + 3))]
        if pt:
            b = max(pt, key=lambda q: q.width() * q.height())
            tm1_w.append(b.height())
    for k in vias:
        res[k + "_min"] = min(counts[k]); res[k + "_max"] = max(counts[k])
    res["stk_w"] = min(stk_w) if stk_w else 0.0
    res["stk_l"] = min(stk_l) if stk_l else 0.0
    res["tm1_w"] = min(tm1_w) if tm1_w else 0.0
    # every device's stack drawn alike: the largest spread of the three plate dims over the devices
    res["stk_spread"] = max(max(v) - min(v) for v in (stk_w, stk_l, tm1_w)) if stk_w and tm1_w else 0.0
    # the PCell's emitter wiring (device cell coordinates)
    c = mine[0][1]
    e = region(10, 0, c).bbox().to_dtype(dbu)
    res["estrip_w"] = e.height(); res["estrip_l"] = e.width()
    m1 = [p.bbox().to_dtype(dbu) for p in region(8, 0, c).each()]
    straps = [b for b in m1 if b.bottom >= e.bottom - 0.01 and b.top <= e.top + 0.01]
    above = [b for b in m1 if b.bottom > e.top - 0.01]
    below = [b for b in m1 if b.top < e.bottom + 0.01]
    res["strap_n"] = len(straps)
    res["strap_w"] = min(b.width() for b in straps) if straps else 0.0
    res["strap_l"] = min(b.height() for b in straps) if straps else 0.0
    stop = max(b.top for b in straps) if straps else 0.0
    sbot = min(b.bottom for b in straps) if straps else 0.0
    res["gap_c"] = (min(b.bottom for b in above) - stop) if above else 0.0
    res["gap_b"] = (sbot - max(b.top for b in below)) if below else 0.0
    out.append("%s %s %s" % (inst, typ, " ".join("%s=%.4f" % (k, v) if isinstance(v, float) else "%s=%d" % (k, v)
                                                   for k, v in res.items())))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
