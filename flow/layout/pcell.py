# flow/layout/pcell.py -- one kit device from the kit's own KLayout PCell library (SG13_dev), flattened into
# one GDS cell, plus a pin file for the Magic placer. Run by flow/layout/magic_lib.tcl:
#   klayout -b -rm <kit autorun.lym> -r pcell.py -rd kind=npn13G2 -rd params="Nx 4" -rd cell=NAME -rd out=F.gds
# Writes F.gds (one flat cell NAME) and F.pins: Tcl list lines "pin layer x1 y1 x2 y2" in um, device origin.
# Pin shapes are the kit's own pin purposes (Metal1.pin 8/2, Metal2.pin 10/2) or, for cmim, the plates.
import pya

kind = globals()["kind"]
cell = globals()["cell"]
out = globals()["out"]
toks = globals().get("params", "").split()
params = {toks[i]: toks[i + 1] for i in range(0, len(toks), 2)}
for k in ("Nx", "ng"):
    if k in params:
        params[k] = int(params[k])          # the PCell takes Nx as an integer, the rest as strings

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(cell)
pc = ly.create_cell(kind, "SG13_dev", params)
if pc is None:
    raise RuntimeError("SG13_dev has no PCell " + kind)
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
top.flatten(True)

def boxes(layer, dt):
    li = ly.find_layer(layer, dt)
    if li is None:
        return []
    return sorted([s.dbbox() for s in top.shapes(li).each() if not s.is_text()], key=lambda b: (-b.top, b.left))

pins = []
if kind == "npn13G2":
    m1 = boxes(8, 2)                           # two Metal1 pin strips: upper = collector, lower = base
    pins += [("C", "metal1", m1[0]), ("B", "metal1", m1[1]), ("E", "metal2", boxes(10, 2)[0])]
elif kind == "rppd":
    m1 = boxes(8, 2)                           # Metal1 heads: upper = "2", lower = "1" (a resistor is symmetric for LVS)
    pins += [("2", "metal1", m1[0]), ("1", "metal1", m1[1])]
elif kind == "cmim":
    # cap_cmim PLUS (first pin) is the TopMetal1 top plate, MINUS the Metal5 bottom plate (KLayout LVS order)
    pins += [("PLUS", "metal6", boxes(126, 0)[0]), ("MINUS", "metal5", boxes(67, 0)[0])]
elif kind in ("pmos", "nmos"):
    m1 = sorted(set((b.left, b.bottom, b.right, b.top) for b in boxes(8, 0)))   # S/D Metal1 strips, left first
    g = boxes(5, 0)                                                            # gate poly (no contact drawn)
    gb = g[0]
    for b in g[1:]:
        gb = gb + b
    pins += [("S", "metal1", pya.DBox(*m1[0])), ("D", "metal1", pya.DBox(*m1[-1])), ("G", "poly", gb)]
else:
    raise RuntimeError("no pin rule for " + kind)
ly.write(out)
with open(out.rsplit(".", 1)[0] + ".pins", "w") as f:
    bb = top.dbbox()
    f.write("bbox {} %g %g %g %g\n" % (bb.left, bb.bottom, bb.right, bb.top))
    for n, l, b in pins:
        f.write("%s %s %g %g %g %g\n" % (n, l, b.left, b.bottom, b.right, b.top))
