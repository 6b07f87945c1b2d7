# cells/swt24/cell.mk -- figures of reports/swt24.md (S-parameters, P1dB curve) from the swt24 benches' output;
# not part of make test. Output: build/swt24_plot/, reports/img/swt24_sparam.png, swt24_p1db.png
.PHONY: swt24-plot
swt24-plot: setup
	$(TCLSH) flow/run_all.tcl -j $(NPROC) -only 'swt24/*'
	$(TCLSH) cells/swt24/plot.tcl
