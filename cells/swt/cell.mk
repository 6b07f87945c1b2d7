# cells/swt/cell.mk -- switch design sweeps (IL vs isolation trade-off, stub length vs centre frequency) for
# reports/swt.md; not part of make test. Output: build/swt_sweep/, reports/img/swt_tradeoff.png, swt_stub.png
.PHONY: swt-sweep
swt-sweep: setup
	$(TCLSH) cells/swt/sweep.tcl -j $(NPROC)
