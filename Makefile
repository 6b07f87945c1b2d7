# CUSPRX -- E-band receive front-end on IHP SG13G2. One entry point.
#   make            full sign-off to a datasheet (= make signoff)
#   make test       quick tier: short benches at typ/fast/slow + checker + tests + planted faults
#   make sizing     milestone-1 sweeps -> reports/sizing.md
#   make layout drc lvs pex     layout flow;  make datasheet;  make faults;  make refs
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
TCLSH  ?= tclsh
NPROC  ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: all signoff test sim check sizing layout drc lvs pex postlayout datasheet faults refs setup clean
all: signoff

setup:
	@$(TCLSH) flow/setup.tcl

sim: setup
	$(TCLSH) flow/run_all.tcl -j $(NPROC)

check:
	$(TCLSH) flow/check.tcl

test: setup
	$(TCLSH) tests/run.tcl

faults: setup
	$(TCLSH) tests/run.tcl -nosim -only test_faults.tcl

refs:
	mkdir -p docs/references
	cp ../shared/references/*.txt ../shared/references/INDEX.md docs/references/

sizing: setup
	$(TCLSH) flow/sizing/run_sizing.tcl -j $(NPROC)

# per-block makefile fragments (layout, pex, ip) add their rules here
-include cells/*/cell.mk
-include flow/*.mk

# sign-off: every bench at every corner, the layout sign-off (DRC, LVS, geometry) of every laid-out cell, R+C
# extraction and the post-layout benches, the tables (reports/corners.md, reports/corners_pex.md, and schematic
# beside post-layout per corner in reports/signoff_table.md), the datasheet;
# then the strict checks (a pending row is a FAIL here) decide the exit code.
signoff: sim
	$(MAKE) drc lvs geom
	$(MAKE) postlayout
	-$(TCLSH) flow/check.tcl -md reports/corners.md
	-$(TCLSH) flow/check.tcl -view pex -md reports/corners_pex.md
	$(TCLSH) flow/compare.tcl -md reports/signoff_table.md
	$(TCLSH) flow/datasheet.tcl
	$(TCLSH) flow/check.tcl -strict 1 -quiet 1
	$(TCLSH) flow/check.tcl -view pex -quiet 1

datasheet:
	-$(TCLSH) flow/check.tcl -quiet 1
	$(TCLSH) flow/datasheet.tcl

clean:
	rm -rf build
