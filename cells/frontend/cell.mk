# cells/frontend/cell.mk -- the front-end top layout (issue #7): the top is assembled from its blocks' GDS
# (cells/frontend/frontend.mag.tcl lays out a missing or stale block itself); area-frontend writes the area row
# (cells/frontend/bench/layout.tcl -> build/results/frontend/layout/sch_nom_T27.res).
.PHONY: area-frontend
layout-frontend: layout-swt layout-sensor layout-lna1 layout-lna2 layout-bias layout-balun
area-frontend: layout-frontend
	$(TCLSH) cells/frontend/bench/layout.tcl
# R+C of the hierarchical top is not implemented yet: flow/layout/pex.tcl cuts and re-inserts the lines of a
# flat cell only (the top's lines sit in its blocks). Fail loudly rather than extract lines as plain RC wires.
.PHONY: pex-frontend postlayout-frontend
pex-frontend postlayout-frontend:
	@echo "PEX FAIL frontend: extraction of the hierarchical top is not implemented (reports/signoff.md)"; exit 1
