# flow/layout/geom_wiring.py -- measure drawn wiring pieces (models/wiring.tbl) in a GDS (KLayout Python, run by
# geom_wiring.tcl). Input (-rd): gds, cell, hints (the layout's log: "inst model strip LAYER x y DIR" or
# "inst model stack FROM-TO x1 y1 x2 y2": where to look only), result.
# From the GDS alone:
#   strip: width = cross-section of LAYER at the start (+0.25 um); length = distance along DIR while the
#          cross-section keeps that width (0.5 um steps, then bisection to 1 nm); gnd_cov = fraction of the strip's
#          area with the ground plane (Metal1) under it
#   stack: per via level the number of cut shapes inside the field; metal_ok = every metal FROM..TO covers the
#          field grown by the row's margin; gnd_cov = fraction of the field with the ground plane under it
#   plate: metal_ok = LAYER covers the rectangle; gnd_cov
# Output lines: "inst strip width_um len_um gnd_cov" / "inst stack metal_ok gnd_cov VIA n VIA n ..." /
# "inst plate metal_ok gnd_cov w_um l_um".
import pya

ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIA_ABOVE = {"Metal1": ("Via1", (19, 0)), "Metal2": ("Via2", (29, 0)), "Metal3": ("Via3", (49, 0)),
             "Metal4": ("Via4", (66, 0)), "Metal5": ("TopVia1", (125, 0)), "TopMetal1": ("TopVia2", (133, 0))}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
cache = {}

def region(ld, merged=True):
    key = (ld, merged)
    if key not in cache:
        li = ly.find_layer(*ld)
        r = pya.Region()
        if li is not None:
            r = pya.Region(top.begin_shapes_rec(li))
        cache[key] = r.merged() if merged else r
    return cache[key]

# the ground plane: merged Metal1 polygons of >= 1000 um2 (as pex_cut.py: device straps, pins and wiring are far
# smaller), so a device's own Metal1 under a piece does not count as ground
plane = pya.Region()
for poly in region(METAL["Metal1"]).each():
    if poly.area() * dbu * dbu >= 1000.0:
        plane.insert(poly)
D = {"E": (1, 0), "W": (-1, 0), "N": (0, 1), "S": (0, -1)}

def cut(reg, x, y, dx, dy, half=200.0):
    if dx:
        b = pya.DBox(x - 0.001, y - half, x + 0.001, y + half)
    else:
        b = pya.DBox(x - half, y - 0.001, x + half, y + 0.001)
    for p in (reg & pya.Region(b.to_itype(dbu))).each():
        bb = p.bbox().to_dtype(dbu)
        if bb.left - 1e-3 <= x <= bb.right + 1e-3 and bb.bottom - 1e-3 <= y <= bb.top + 1e-3:
            return bb.height() if dx else bb.width()
    return 0.0

def cover(reg, box):
    a = pya.Region(box.to_itype(dbu))
    return (a & reg).area() / max(a.area(), 1)

out = []
for line in open(hints):
    t = line.split()
    if len(t) < 7:
        continue
    inst, model, kind, layer = t[0], t[1], t[2], t[3]
    m1 = plane
    if kind == "strip":
        x0, y0, d = float(t[4]), float(t[5]), t[6]
        dx, dy = D[d]
        reg = region(METAL[layer])
        w = cut(reg, x0 + dx * 0.25, y0 + dy * 0.25, dx, dy)
        if w == 0:
            out.append("%s strip 0 0 0" % inst)
            continue
        width_at = lambda s: cut(reg, x0 + dx * s, y0 + dy * s, dx, dy)
        step = 0.5
        s = 0.25 + step
        while abs(width_at(s) - w) <= 0.002 and s < 2000:
            s += step
        lo, hi = s - step, s
        while hi - lo > 0.001:
            mid = (lo + hi) / 2
            if abs(width_at(mid) - w) > 0.002:
                hi = mid
            else:
                lo = mid
        length = lo
        if dx:
            xa, xb = sorted([x0, x0 + dx * length]); box = pya.DBox(xa, y0 - w / 2, xb, y0 + w / 2)
        else:
            ya, yb = sorted([y0, y0 + dy * length]); box = pya.DBox(x0 - w / 2, ya, x0 + w / 2, yb)
        out.append("%s strip %.3f %.3f %.4f" % (inst, w, length, cover(m1, box)))
    elif kind == "plate":
        x1, y1, x2, y2 = [float(v) for v in t[4:8]]
        box = pya.DBox(x1, y1, x2, y2)
        ok = cover(region(METAL[layer]), box) > 0.999
        out.append("%s plate %d %.4f %.3f %.3f" % (inst, 1 if ok else 0, cover(m1, box), box.width(), box.height()))
    else:
        x1, y1, x2, y2 = [float(v) for v in t[4:8]]
        mg = float(t[8]) if len(t) > 8 else 0.0
        box = pya.DBox(x1, y1, x2, y2)
        frm, to = layer.split("-")
        a, b = ORDER.index(frm), ORDER.index(to)
        # every metal covers the field grown by the row's margin (less the 5 nm grid: coordinates are snapped)
        ok = all(cover(region(METAL[m]), box.enlarged(mg - 0.006, mg - 0.006)) > 0.999 for m in ORDER[a:b + 1])
        counts = []
        inner = pya.Region(box.enlarged(0.001, 0.001).to_itype(dbu))
        for m in ORDER[a:b]:
            name, ld = VIA_ABOVE[m]
            n = region(ld, merged=False).inside(inner).count()
            counts.append("%s %d" % (name, n))
        out.append("%s stack %d %.4f %s" % (inst, 1 if ok else 0, cover(m1, box), " ".join(counts)))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
