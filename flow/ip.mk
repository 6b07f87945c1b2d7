# flow/ip.mk -- IP release views (issue #8), included by the Makefile.
#   make va          compile ip/va/*.va with OpenVAF (build/ip/*.osdi), model cards from the results, check the
#                    models against the transistor level (build/ip/va_check.md)
#   make symbol      regenerate ip/symbols/*.sym from the cell netlists and netlist the test schematic with xschem
#   make lef         LEF abstracts of every laid-out IP cell (build/ip/lef/*.lef)
#   make touchstone  .s3p/.s2p of the switch and front-end benches, schematic and post-layout, into build/touchstone
#   make ip          symbols, datasheet, then reports/ip.md (runs the VA check, LEF and Touchstone collection)
.PHONY: ip va symbol lef touchstone
va: setup
	$(TCLSH) flow/ip/va.tcl check

symbol:
	$(TCLSH) flow/ip/symbol.tcl
	$(TCLSH) flow/ip/symbol.tcl -netlist

lef: setup
	$(TCLSH) flow/ip/lef.tcl

touchstone: setup
	$(TCLSH) flow/ip/touchstone.tcl

ip: symbol datasheet
	$(TCLSH) flow/ip/report.tcl
