# tests/test_layout.tcl -- the layout flow (issue #6): sign-off of every cell that has a <cell>.mag.tcl
# (layout -> KLayout DRC full deck, density off -> KLayout LVS deep -> line geometry check), the flow's probe
# cell, and the LVS reference generator. The planted layout faults run from tests/test_faults.tcl.
# R+C extraction and the post-layout benches take minutes (klayout-pex, single-threaded): they run here only
# with CUSPRX_LAYOUT_PEX=1 (or through make pex / make postlayout).
source [root flow layout netlist.tcl]

test layout-ref-lines-short {LVS reference: lines become DC shorts, ports merged by DC are named like KLayout} -body {
    set t [net::lvs_reference [root tests cases layout_probe lprobe.spice] lprobe]
    list [regexp {\nCC1 b a cap_cmim} $t] [regexp {\* L1 \(ms50 l=100e-6\) reduced to a DC short} $t] [regexp {\nQQ1 a nb vss vss npn13G2 Nx=4 } $t]
} -result {1 1 1}

test layout-ref-lines-open {extraction reference: lines left out, nodes kept} -body {
    regexp {\nCC1 c1 a cap_cmim} [net::lvs_reference [root tests cases layout_probe lprobe.spice] lprobe open]
} -result 1

proc layout_stage {stage cell args} {
    lassign [tclsh_run [root flow layout $stage.tcl] $cell {*}$args] rc out
    if {$rc} { puts $out }
    return [list $rc [lindex [split [string trim $out] \n] end]]
}
set cases {}
foreach m [lsort [glob -nocomplain [root cells * *.mag.tcl]]] {
    set cell [file tail [file dirname $m]]
    if {[file exists [root cells $cell $cell.spice]]} { lappend cases [list $cell {}] }
}
lappend cases [list lprobe [list -src [root tests cases layout_probe]]]
foreach c $cases {
    lassign $c cell extra
    test layout-$cell-gds "$cell: Magic Tcl source draws a GDS" -body {
        lindex [layout_stage layout $cell {*}$extra] 0
    } -result 0
    test layout-$cell-drc "$cell: KLayout DRC, full deck (density off for a block), zero errors" -body {
        layout_stage drc $cell {*}$extra
    } -match glob -result "0 {DRC CLEAN $cell: 0 errors*}"
    test layout-$cell-lvs "$cell: KLayout LVS (deep) matches the schematic, pins and sizes" -body {
        layout_stage lvs $cell {*}$extra
    } -match glob -result "0 {LVS MATCH $cell:*}"
    test layout-$cell-geom "$cell: drawn lines match their RLGC model (width, length, spacing, ground)" -body {
        layout_stage geom $cell {*}$extra
    } -match glob -result "0 {GEOM OK $cell:*}"
    if {[info exists ::env(CUSPRX_LAYOUT_PEX)] && $::env(CUSPRX_LAYOUT_PEX)} {
        test layout-$cell-pex "$cell: R+C extraction gives the post-layout netlist" -body {
            layout_stage pex $cell {*}$extra
        } -match glob -result "0 {PEX OK $cell:*}"
    }
}
