# cells/frontend/cell.mk -- the front-end top layout (issue #7): the top is assembled from its blocks' GDS
# (cells/frontend/frontend.mag.tcl lays out a missing or stale block itself); area-frontend writes the area row
# (cells/frontend/bench/layout.tcl -> build/results/frontend/layout/{sch,pex}_nom_T27.res).
.PHONY: area-frontend
layout-frontend: layout-swt layout-sensor layout-lna1 layout-lna2 layout-bias layout-balun
area-frontend: layout-frontend
	$(TCLSH) cells/frontend/bench/layout.tcl
# Post-layout view of the hierarchical top (reports/signoff.md, "post-layout route of the top"): each block's own
# R+C netlist (flow/layout/pex.tcl <block>, its lines re-inserted as models) + the top-level wiring as R+C
# ladders from the drawn geometry (flow/layout/pex_top.tcl) -> build/pex/frontend/frontend.pex.spice, used by the
# frontend benches with `-view pex` (postlayout-frontend: flow/layout.mk's pattern rule). In `make signoff` only:
# the switch's extraction alone takes about 18 min.
.PHONY: pex-frontend
pex-frontend: layout-frontend pex-swt pex-sensor pex-lna1 pex-lna2 pex-bias
	$(TCLSH) flow/layout/pex_top.tcl frontend
# The top's geometry check: its own lines (geom.tcl: none in floor plan v2, every RF connection is an abutment) and
# the balun as placed, its leads followed through the top's joins onto lna1's pins (geom_balun.tcl frontend).
geom-frontend: layout-frontend
	$(TCLSH) flow/layout/geom.tcl frontend
	$(TCLSH) flow/layout/geom_balun.tcl frontend
# the area row is held in both views (the drawn box is view-independent): measured before the post-layout check
.PHONY: area-frontend-pex
postlayout-frontend: area-frontend-pex
area-frontend-pex: layout-frontend
	$(TCLSH) cells/frontend/bench/layout.tcl -view pex
