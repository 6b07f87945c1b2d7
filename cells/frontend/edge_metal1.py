# cells/frontend/edge_metal1.py -- where a block's Metal1 (8/0, the ground plane in every CUSPRX block) meets
# one side of the block's bounding box, in the front-end top's coordinates (KLayout batch).
# -rd gds, cell, side (W|E|S|N: the side of the PLACED block, top coordinates), result, orient (Magic orientation
# of the placed block: 0 v h 90 180 270), ox oy (where the block's origin is placed), net (default vss), depth.
# Only Metal1 of the ground net counts: the merged Metal1 polygons that hold the block's `net` pin label on
# Metal1 (a block whose ground pin is not on Metal1 gets no stretch: nothing is bridged on a guess).
# Writes one "edge lo hi" line (um) per stretch of Metal1 within `depth` um (default 5) of that side: edge = where
# that Metal1 ends towards the side, lo..hi = its extent along the side. The front-end top ties its ground to
# the block there from outside (a Metal1 bridge from the edge outwards), without drawing inside the block.
import pya
ly = pya.Layout()
ly.read(gds)
c = ly.cell(cell)
try:
    gnd = net
except NameError:
    gnd = "vss"
try:
    o = orient
except NameError:
    o = "0"
try:
    dx = float(ox); dy = float(oy)
except NameError:
    dx = dy = 0.0
# Magic orientation -> KLayout rotation/mirror code: 0 = (x, y); v = (x, -y); h = (-x, y); 90 = (y, -x) (90 deg
# clockwise); 180 = (-x, -y); 270 = (-y, x)
code = {"0": pya.Trans.R0, "v": pya.Trans.M0, "h": pya.Trans.M90, "90": pya.Trans.R270,
        "180": pya.Trans.R180, "270": pya.Trans.R90}[o]
t = pya.ICplxTrans(pya.Trans(code, pya.Vector(int(round(dx / ly.dbu)), int(round(dy / ly.dbu)))))
m1 = pya.Region(c.begin_shapes_rec(ly.layer(8, 0))).merged()
marks = pya.Region()
for li in ly.layer_indexes():
    if ly.get_info(li).layer != 8:
        continue
    for s in c.shapes(li).each():
        if s.is_text() and s.text_string == gnd:
            p = s.text_pos
            marks.insert(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
m1 = m1.interacting(marks).transformed(t)
b = c.bbox().transformed(t)
try:
    d = int(round(float(depth) / ly.dbu))
except NameError:
    d = int(round(5.0 / ly.dbu))
probe = {"W": pya.Box(b.left, b.bottom, b.left + d, b.top), "E": pya.Box(b.right - d, b.bottom, b.right, b.top),
         "S": pya.Box(b.left, b.bottom, b.right, b.bottom + d), "N": pya.Box(b.left, b.top - d, b.right, b.top)}[side]
out = []
for p in (m1 & pya.Region(probe)).merged().each():
    bb = p.bbox()
    lo, hi = (bb.bottom, bb.top) if side in "WE" else (bb.left, bb.right)
    edge = {"W": bb.left, "E": bb.right, "S": bb.bottom, "N": bb.top}[side]
    out.append("%.3f %.3f %.3f" % (edge * ly.dbu, lo * ly.dbu, hi * ly.dbu))
with open(result, "w") as f:
    f.write("\n".join(out) + "\n")
