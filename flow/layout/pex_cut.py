# flow/layout/pex_cut.py -- the layout the R+C extraction sees (KLayout Python, run by pex.tcl): the drawn GDS
# with every modelled line strip removed from TopMetal2 (the line keeps its own RLGC model, re-inserted between
# its end nodes) and a TopMetal2 label (134/25) with the schematic node name just beyond each end of each strip,
# so the extracted end nets carry the schematic's names. Straight and bent lines alike: the runs and the corner
# squares come from geom.py's measurement (<measured>.strips).
# Ground ends (reports/swt.md "Post-layout", flow issue): under each end of each strip a small Metal1 pin
# (8/2 + text 8/25) named after the ground net is placed on the ground plane. kpex makes every labelled pin of a
# net its net node, so the re-inserted line's ground terminal lands on the plane right under the line's ends
# (where the drawn line meets its ground), instead of at the cell's one vss pin: the plane R between a shunt
# element at a line end and that pin is not counted a second time (the RLGC R' already has the return R).
# Line ends by position (issue #7): the drawn end points of each strip (the label points above) are also written
# to <out>.ends ("inst a|b node x_um y_um"); pex.tcl re-attaches each re-inserted line to the extracted node of
# that net nearest its drawn end, not to the node kpex names after the net (which is a device terminal). No pin
# shape goes under the end labels on purpose: kpex would make every such pin of a net one node (an ideal short).
# Via-array consolidation (issue #6 "windowed extraction", -rd via_cluster_um2, 0 = off): kpex's RC mode gives every
# via cut a node of the resistor network, and distributes each capacitance over the nearest nodes of its net by
# Voronoi clipping in Python, about (nodes of the net)^2 per area. The switch's two grounded stub pads are 20 x 20 um
# stacks of about 2300 cuts per via layer; they alone made a full extraction take 20-50 min (a window of one stub
# pad: hours with them, 15 s consolidated). In the extraction copy each cluster of cuts of one via layer (cuts
# closer than 0.6 um, i.e. one via array) whose merged area is >= via_cluster_um2 is replaced by ONE square cut
# of the same total cut area at the array's centre. kpex's via resistance is per area (rho / A, the ITF RPV x the
# cut area), so the via layer's R is unchanged; what changes is the spreading R in the metal plates above and
# below (the current enters at the centre instead of over the array: about Rsheet / (2 pi) ln(r_array / r_cut),
# under 0.05 ohm on a 20 um Metal2..5 plate) and the node count. Capacitance is unchanged (the 2.5D engine takes C
# from the metal shapes, not from the vias). Small arrays (the bank's 9 x 1 um emitter stacks, whose
# distributed R is part of r_on) stay as drawn: the threshold sits above them.
# Only where it pays off (-rd via_cluster_min_cuts): when the big arrays of the cell hold at least that many cuts in
# all (the switch: 17000; lna1: 1500, which extracts in about a minute either way and stays exactly as before).
# Input (-rd): gds, cell, cuts (lines "inst node_a node_b gnd sx sy sdir ex ey edir nbends box..."), out,
# via_cluster_um2, via_cluster_min_cuts.
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
dbu = ly.dbu
tm2 = ly.find_layer(134, 0)
txt = ly.layer(134, 25)
m1i = ly.find_layer(8, 0)
m1pin = ly.layer(8, 2)
m1txt = ly.layer(8, 25)
m1_all = pya.Region(top.begin_shapes_rec(m1i)).merged() if m1i is not None else pya.Region()
# only a ground plane takes a ground pin: a merged Metal1 polygon of >= 1000 um2 (device straps and wiring are
# far smaller); a line end with no plane under it keeps the cell's vss pin as its ground (warning)
plane_area_um2 = 1000.0
m1 = pya.Region()
for poly in m1_all.each():
    if poly.area() * dbu * dbu >= plane_area_um2:
        m1.insert(poly)
D = {"E": (1, 0), "W": (-1, 0), "N": (0, 1), "S": (0, -1)}
cutreg = pya.Region()
labels = []
ends = []
gpins = []
pin_um = 1.0

def ground_point(x, y, w):
    # a point of solid Metal1 (a 1 x 1 um pin fits) under the strip end: the w x w square at the end, scanned
    # from its centre outwards (plane slots are 3 um tall)
    best = None
    k = 0.5
    steps = int(w / 2 / k)
    for r in range(0, steps + 1):
        for i in range(-r, r + 1):
            for j in range(-r, r + 1):
                if max(abs(i), abs(j)) != r:
                    continue
                px, py = x + i * k, y + j * k
                sq = pya.Region(pya.DBox(px - pin_um / 2, py - pin_um / 2, px + pin_um / 2, py + pin_um / 2).to_itype(dbu))
                if (sq - m1).is_empty():
                    return px, py
    return best

for line in open(cuts):
    t = line.split()
    if len(t) < 15:
        continue
    inst, na, nb, gnd = t[0], t[1], t[2], t[3]
    sx, sy, sd, ex, ey, ed = float(t[4]), float(t[5]), t[6], float(t[7]), float(t[8]), t[9]
    v = [float(x) for x in t[11:]]
    boxes = [pya.DBox(v[i], v[i + 1], v[i + 2], v[i + 3]) for i in range(0, len(v), 4)]
    for b in boxes:
        cutreg.insert(b.to_itype(dbu))
    w = min(boxes[0].width(), boxes[0].height())
    # start end (node a) and far end (node b), 0.5 um outside the strip
    dx, dy = D[sd]
    labels.append((na, sx - dx * 0.5, sy - dy * 0.5))
    fx, fy = D[ed]
    labels.append((nb, ex + fx * 0.5, ey + fy * 0.5))
    ends.append((inst, "a", na, sx, sy))
    ends.append((inst, "b", nb, ex, ey))
    # ground pins under each end (w/2 into the strip)
    for (px, py, ux, uy) in ((sx, sy, dx, dy), (ex, ey, -fx, -fy)):
        g = ground_point(px + ux * w / 2, py + uy * w / 2, w)
        if g is None:
            print("pex_cut: WARNING no Metal1 ground plane under the end of %s at (%.2f, %.2f): its ground stays the cell pin" % (inst, px, py))
            continue
        gpins.append((gnd, g[0], g[1]))
# flatten TopMetal2 of the top cell and subtract the strips (device cells have no TopMetal2)
r = pya.Region(top.shapes(tm2)) - cutreg
top.shapes(tm2).clear()
top.shapes(tm2).insert(r)
for n, x, y in labels:
    top.shapes(txt).insert(pya.Text(n, pya.Trans(pya.Point(int(round(x / dbu)), int(round(y / dbu))))))
for n, x, y in gpins:
    top.shapes(m1pin).insert(pya.DBox(x - pin_um / 2, y - pin_um / 2, x + pin_um / 2, y + pin_um / 2).to_itype(dbu))
    top.shapes(m1txt).insert(pya.Text(n, pya.Trans(pya.Point(int(round(x / dbu)), int(round(y / dbu))))))
# ---- via-array consolidation (see the header) ----
try:
    cluster_um2 = float(via_cluster_um2)
except NameError:
    cluster_um2 = 0.0
via_layers = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))  # Via1..Via4, TopVia1, TopVia2 (kit layer map)
try:
    min_cuts = int(via_cluster_min_cuts)
except NameError:
    min_cuts = 0
n_arrays = 0
n_cuts = 0
if cluster_um2 > 0:
    join_dbu = int(round(0.3 / dbu))   # cuts of one array are < 0.6 um apart (via pitch 0.41-0.84 um in this kit)
    plan = {}
    for (l, d) in via_layers:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        cuts = pya.Region(top.shapes(li)).merged()
        keep = pya.Region()
        big = 0
        for cl in cuts.sized(join_dbu).merged().each():
            members = cuts & pya.Region(cl)
            if cl.area() * dbu * dbu >= cluster_um2 and members.count() > 1:
                # an elongated array (a via row along a strap or a resistor head) is cut into square-ish tiles along
                # its long side, each tile's cuts becoming one square cut at the tile's centre: one square for the
                # whole row would feed the strap at its middle only and, being wider than the row, could reach a
                # neighbouring net (it shorted lna2's strapped Rvf head to the ground plane, issue #7)
                bb = members.bbox()
                long_x = bb.width() >= bb.height()
                short = max(1, min(bb.width(), bb.height()))
                n_tiles = max(1, int(round((bb.width() if long_x else bb.height()) / short)))
                for k in range(n_tiles):
                    if long_x:
                        x1 = bb.left + k * bb.width() // n_tiles
                        x2 = bb.left + (k + 1) * bb.width() // n_tiles
                        tile = pya.Box(x1, bb.bottom, x2, bb.top)
                    else:
                        y1 = bb.bottom + k * bb.height() // n_tiles
                        y2 = bb.bottom + (k + 1) * bb.height() // n_tiles
                        tile = pya.Box(bb.left, y1, bb.right, y2)
                    part = members & pya.Region(tile)
                    if part.is_empty():
                        continue
                    half = min(int(round(part.area() ** 0.5 / 2)), min(tile.width(), tile.height()) // 2)
                    c = part.bbox().center()
                    keep.insert(pya.Box(c.x - half, c.y - half, c.x + half, c.y + half))
                n_arrays += 1
                n_cuts += members.count()
            else:
                keep += members
        plan[li] = keep
    # only where it pays off: a cell whose big arrays hold fewer than min_cuts cuts extracts in seconds anyway and
    # keeps its drawn vias (its extraction is exactly what it was)
    if n_cuts >= min_cuts:
        for li, keep in plan.items():
            top.shapes(li).clear()
            top.shapes(li).insert(keep)
    else:
        print("pex_cut: %d cuts in %d arrays >= %.0f um2: below %d, vias kept as drawn" % (n_cuts, n_arrays, cluster_um2, min_cuts))
        n_arrays = n_cuts = 0
ly.write(out)
with open(out + ".ends", "w") as f:
    for e in ends:
        f.write("%s %s %s %.3f %.3f\n" % e)
print("pex_cut: %d strips cut, %d ground-end pins, %d via arrays (%d cuts) consolidated (>= %.0f um2)" % (len(labels) // 2, len(gpins), n_arrays, n_cuts, cluster_um2))
