# flow/layout.mk -- the layout flow, one rule per stage and per cell (included by the Makefile).
#   make layout | drc | lvs | geom | pex | postlayout        every cell of LAYOUT_CELLS
#   make layout-swt drc-swt lvs-swt geom-swt pex-swt postlayout-swt    one cell
# Stages (flow/layout/*.tcl, outputs under build/layout/<cell>/ and build/pex/<cell>/):
#   layout   cells/<cell>/<cell>.mag.tcl in Magic -> <cell>.gds (+ a PNG in reports/img with make layout-png)
#   drc      kit KLayout deck, full, density off (block)      lvs   kit KLayout LVS, deep, vs the schematic
#   geom     drawn lines vs their RLGC model (width, length, spacing, ground)
#   pex      klayout-pex R+C -> build/pex/<cell>/<cell>.pex.spice   postlayout  benches -view pex + check
LAYOUT_CELLS ?= $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.mag.tcl)))
LAYOUT_PROBE := lprobe -src tests/cases/layout_probe

.PHONY: layout drc lvs geom pex postlayout kpex-setup layout-png layout-probe
layout: $(LAYOUT_CELLS:%=layout-%)
drc: $(LAYOUT_CELLS:%=drc-%)
lvs: $(LAYOUT_CELLS:%=lvs-%)
geom: $(LAYOUT_CELLS:%=geom-%)
pex: $(LAYOUT_CELLS:%=pex-%)
postlayout: $(LAYOUT_CELLS:%=postlayout-%)
	$(TCLSH) flow/check.tcl -view pex -rows $(shell $(TCLSH) flow/layout/rows.tcl $(LAYOUT_CELLS))

layout-%:
	$(TCLSH) flow/layout/layout.tcl $*
drc-%: layout-%
	$(TCLSH) flow/layout/drc.tcl $* -mp $(NPROC)
lvs-%: layout-%
	$(TCLSH) flow/layout/lvs.tcl $*
geom-%: layout-%
	$(TCLSH) flow/layout/geom.tcl $*
pex-%: geom-% kpex-setup
	$(TCLSH) flow/layout/pex.tcl $* -threads $(NPROC)
postlayout-%: pex-% setup
	$(TCLSH) flow/run_all.tcl -j $(NPROC) -only '$*/*' -view pex

kpex-setup:
	$(TCLSH) flow/layout/kpex_setup.tcl

# small PNG views of the layouts (committed: reports/img/layout_<cell>.png)
layout-png: $(LAYOUT_CELLS:%=png-%)
png-%: layout-%
	$(TCLSH) flow/layout/png.tcl $*

# the flow's own probe cell (tests/cases/layout_probe): every stage on one of each kit device and one line
layout-probe:
	$(TCLSH) flow/layout/layout.tcl $(LAYOUT_PROBE)
	$(TCLSH) flow/layout/drc.tcl $(LAYOUT_PROBE) -mp $(NPROC)
	$(TCLSH) flow/layout/lvs.tcl $(LAYOUT_PROBE)
	$(TCLSH) flow/layout/geom.tcl $(LAYOUT_PROBE)
