# cells/balun/cell.mk -- the balun layout cell has no devices and no .spice of its own (its model is bal1 in
# models/balun.tbl): KLayout LVS has nothing to compare, so its connectivity (one piece per winding, no via
# between them) and its drawn geometry are held by flow/layout/geom_balun.tcl; the top's LVS covers its nets.
# These explicit rules take the place of the pattern rules of flow/layout.mk for this cell.
.PHONY: lvs-balun geom-balun pex-balun postlayout-balun
lvs-balun geom-balun: layout-balun
	$(TCLSH) flow/layout/geom_balun.tcl balun
pex-balun postlayout-balun:
	@echo "balun: modelled by models/balun.tcl (no extraction of its own)"
