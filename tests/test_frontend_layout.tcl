# tests/test_frontend_layout.tcl -- the front-end layout (issue #7): the area row, the balun cell (DRC and its
# geometry check against models/balun.tbl) and the top. The blocks generated from their netlists (bias, lna1,
# lna2: cells/<cell>/<cell>.mag.tcl -> flow/layout/gen.tcl) are signed off by test_layout.tcl like every cell
# with a <cell>.spice; the balun has no devices (KLayout LVS has nothing to compare), so its connectivity is
# held by geom_balun.tcl (one piece per winding, no via between them) and by the top's LVS.
source [root flow layout netlist.tcl]
# The area bench (cells/frontend/bench/layout.tcl) measures the top cell's box from build/layout/frontend/
# frontend.gds and writes build/results/frontend/layout/sch_nom_T27.res for spec row `area`.

# the top is drawn here first (it lays out any missing or stale block itself); test_layout.tcl signs it off
# (DRC full deck, LVS against the hierarchical reference, line geometry) with every other cell
test fel-top-gds "frontend top: assembled from the block layouts and the netlist" -body {
    lassign [tclsh_run [root flow layout layout.tcl] frontend] rc out
    if {$rc} { puts $out }
    set rc
} -result 0
test fel-area-bench "area bench measures the top cell from the GDS and writes the area row's results" -body {
    lassign [tclsh_run [root cells frontend bench layout.tcl]] rc out
    puts $out
    set r [read_results [result_file frontend/layout sch nom 27]]
    list $rc [dict get $r _status] [is_number [dict get $r area_mm2]]
} -result {0 OK 1}

test fel-top-ref-hier "top LVS reference: blocks as subcircuits, pad and balun reduced to DC joins" -body {
    set t [net::lvs_reference [root cells frontend frontend.spice] frontend]
    list [regexp {\n\.subckt lna1 } $t] [regexp {\nXs1 ant,rf1,vss c1 c1 } $t] [regexp {\* pad \(rfpad\): no devices} $t] [regexp {\nXbal} $t]
} -result {1 1 1 0}

test fel-area-no-gds-fails "an absent layout is a FAIL of the area row, never a pass" -body {
    set tmp [file join [build_dir] scratch fel_nogds]
    file delete -force $tmp
    set saved [array get ::env CUSPRX_BUILD]
    set ::env(CUSPRX_BUILD) $tmp
    lassign [tclsh_run [root cells frontend bench layout.tcl]] rc out
    unset ::env(CUSPRX_BUILD)
    array set ::env $saved
    set r [read_results [file join $tmp results frontend layout sch_nom_T27.res]]
    file delete -force $tmp
    list $rc [string match {FAIL: no layout*} [dict get $r _status]]
} -result {1 1}

# ---- the balun cell ----
test fel-balun-gds "balun: drawn from models/balun.tbl bal1" -body {
    lindex [tclsh_run [root flow layout layout.tcl] balun] 0
} -result 0
test fel-balun-drc "balun: KLayout DRC, full deck (density off for a block), zero errors" -body {
    lassign [tclsh_run [root flow layout drc.tcl] balun] rc out
    list $rc [string match "DRC CLEAN balun:*" [lindex [split [string trim $out] \n] end]]
} -result {0 1}
test fel-balun-geom "balun: turns, width, outer, winding spacing match the model; windings DC separate" -body {
    lassign [tclsh_run [root flow layout geom_balun.tcl] balun] rc out
    list $rc [string match "GEOM OK balun:*" [lindex [split [string trim $out] \n] end]]
} -result {0 1}
