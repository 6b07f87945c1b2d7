# cells/bias/cell.mk -- the bias block has no benches of its own: its post-layout check is the front-end op with
# the extracted bias against the schematic (cells/bias/refcheck.tcl, issue #7 BGND: ic1, ic2 and P_total within
# 3 % at every corner and temperature). This explicit rule takes the place of flow/layout.mk's pattern rule, so
# `make postlayout` / `make signoff` run it.
.PHONY: postlayout-bias
postlayout-bias: pex-bias setup
	$(TCLSH) cells/bias/refcheck.tcl -j $(NPROC)
