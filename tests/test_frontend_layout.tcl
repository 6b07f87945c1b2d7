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

# the top's LVS here as well (8 s; test_layout.tcl also runs it with DRC full deck and the geometry check):
# the floor plan re-flows with every block change, so its connectivity is checked where it is drawn
test fel-top-lvs "frontend top: LVS against the hierarchical reference (pins, devices, sizes)" -body {
    lassign [tclsh_run [root flow layout lvs.tcl] frontend] rc out
    list $rc [string match "LVS MATCH frontend:*" [lindex [split [string trim $out] \n] end]]
} -result {0 1}

# ---- the floor plan (frontend.mag.tcl logs every placed block box to frontend.wires) ----
proc fel_wires {{build ""}} {
    set f [expr {$build eq "" ? [build_dir layout frontend frontend.wires] : [file join $build layout frontend frontend.wires]}]
    return [split [read_file $f] \n]
}
# Floor plan v3 (reports/signoff.md): the RF chain switch | lna1 | balun | lna2 in one band, every RF connection an
# abutment. The boxes: no two overlap (touching is abutment); lna1 abuts the switch's east edge, the balun stands
# east of lna1 (its primary joins are the only gap), lna2 abuts the balun's east edge. The wiring log: the RF nets
# between the blocks are only the rf2 join and the two primary joins, all TopMetal2 (no RF net in the DC wiring),
# s1/s2 have no wire at all (the secondary pads abut lna2's inputs). Every RF port's corridor to the block edge (ms50
# half width + 2 h either side; logged as a box grown to the edge on one side) crosses no block.
proc fel_boxes {} {
    set boxes [dict create]
    foreach l [fel_wires] { if {[lindex $l 0] eq "block"} { dict set boxes [lindex $l 1] [lrange $l 2 5] } }
    return $boxes
}
proc fel_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {min($ax2,$bx2) - max($ax1,$bx1) > 0.01 && min($ay2,$by2) - max($ay1,$by1) > 0.01}
}
test fel-floorplan "floor plan v3: no box overlaps; switch | lna1 | balun | lna2 west to east, abutted (the balun's joins the only gap)" -body {
    set boxes [fel_boxes]
    set overlaps 0
    dict for {a ba} $boxes { dict for {b bb} $boxes { if {$a < $b && [fel_overlap $ba $bb]} { incr overlaps } } }
    lassign [dict get $boxes swt] - - sx2 -
    lassign [dict get $boxes lna1] lx1 - lx2 -
    lassign [dict get $boxes balun] bx1 by1 bx2 by2
    lassign [dict get $boxes lna2] qx1 - - -
    list [lsort [dict keys $boxes]] $overlaps [expr {abs($lx1 - $sx2) < 0.01}] \
        [expr {$bx1 - $lx2 > 0 && $bx1 - $lx2 <= 10.0}] [expr {abs($qx1 - $bx2) < 0.01}]
} -result {{balun bias lna1 lna2 sensor swt} 0 1 1 1}
test fel-rf-abutment "floor plan v3: RF nets between blocks only as TopMetal2 joins (rf2, c1, pcold), none for s1/s2" -body {
    set rf {}
    foreach l [fel_wires] {
        if {[lindex $l 0] ne "wire" || [lindex $l 1] ni {rf2 c1 pcold s1 s2 ant rf1 outp outn}} continue
        lappend rf "[lindex $l 1]:[lindex $l 2]"
    }
    lsort $rf
} -result {c1:metal7 pcold:metal7 rf2:metal7}
test fel-rf-ports "floor plan v3: every RF port (rf1, outp, outn) looks along a corridor to the block edge that crosses no block" -body {
    set boxes [fel_boxes]
    foreach k {0 1 2 3} f {min min max max} { set e$k [tcl::mathfunc::$f {*}[lmap b [dict values $boxes] {lindex $b $k}]] }
    set out {}
    foreach l [fel_wires] {
        if {[lindex $l 0] ne "corridor"} continue
        lassign $l - net x1 y1 x2 y2 side
        switch -- $side { N { set y2 $e3 } S { set y1 $e1 } E { set x2 $e2 } W { set x1 $e0 } }
        set hit {}
        dict for {b bb} $boxes { if {[fel_overlap [list $x1 $y1 $x2 $y2] $bb]} { lappend hit $b } }
        lappend out "$net:[expr {[llength $hit] ? $hit : "free"}]"
    }
    lsort $out
} -result {outn:free outp:free rf1:free}
test fel-area-target "floor plan v3: the top's box (pads excluded) within the brief's 0.42 mm2 target, from the GDS" -body {
    set r [read_results [result_file frontend/layout sch nom 27]]
    expr {[dict get $r area_mm2] <= 0.42}
} -result 1

# the balun as placed: its leads (the cell's part plus the top's TopMetal2 joins) measured up to lna1's c1/pcold and
# lna2's inputs must be the model's lead lengths (models/balun.tbl), the rings as in the cell
test fel-balun-geom-top "balun in the top: rings, gaps and drawn lead lengths (joins included) match models/balun.tbl" -body {
    lassign [tclsh_run [root flow layout geom_balun.tcl] frontend] rc out
    list $rc [string match "GEOM OK frontend:*" [lindex [split [string trim $out] \n] end]]
} -result {0 1}

# ---- the post-layout view of the top (flow/layout/pex_top.tcl; the blocks' own R+C come from pex.tcl) ----
test fel-pex-top "post-layout view of the top: schematic pins, every block, wiring R+C from the drawn top" -body {
    lassign [tclsh_run [root flow layout pex_top.tcl] frontend] rc out
    set t [read_file [build_dir pex frontend frontend.pex.spice]]
    set blocks [lmap b {sw s1 bal s2 bias sen pad Cct Rct} {regexp -line "^X$b " $t}]
    list $rc [regexp -line {^\.subckt frontend ant rf1 outp outn vcc vdd vss v1 v2$} $t] $blocks \
        [expr {[regexp -all -line {^Rw} $t] > 50}] [expr {[regexp -all -line {^Cw} $t] > 50}]
} -result {0 1 {1 1 1 1 1 1 1 1 1} 1 1}
test fel-pex-top-open "post-layout view: a top-level wire missing from the log is a FAIL, never an open net" -body {
    set tmp [file join [build_dir] scratch fel_pexopen]
    file delete -force $tmp
    file mkdir [file join $tmp layout frontend]
    set keep [lsearch -all -inline -not -glob [fel_wires] {wire sct metal2 *}]
    write_file [file join $tmp layout frontend frontend.wires] [join $keep \n]
    set saved [array get ::env CUSPRX_BUILD]
    set ::env(CUSPRX_BUILD) $tmp
    lassign [tclsh_run [root flow layout pex_top.tcl] frontend] rc out
    unset ::env(CUSPRX_BUILD)
    array set ::env $saved
    set made [file exists [file join $tmp pex frontend frontend.pex.spice]]
    file delete -force $tmp
    list $rc [string match "*PEX FAIL frontend:*sct*" $out] $made
} -result {1 1 0}
# op stays schematic-only: it probes block-internal nodes (xfe.xs2.cn ...) whose names the kpex netlists do not keep
test fel-bench-views "frontend benches sp, noise, p1db, op run in both views (sch, pex); op's pex body from its generator" -body {
    set v [lmap b {sp noise p1db op} { regexp -line {^\* views: sch pex$} [read_file [root cells frontend bench $b.sp]] }]
    lappend v [regexp -line {^\* generator: cells/frontend/gen_op.tcl$} [read_file [root cells frontend bench op.sp]]]
} -result {1 1 1 1 1}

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
