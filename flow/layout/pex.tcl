#!/usr/bin/env tclsh
# flow/layout/pex.tcl <cell> ?-src dir? ?-threads N? -- R+C extraction (no inductance) to
# build/pex/<cell>/<cell>.pex.spice: a subckt with the schematic's name and pins, kit devices with their drawn
# sizes, wiring R and C from klayout-pex (2.5D engine, RC mode), and the modelled lines re-inserted as their own
# RLGC subckts (ms50/ms70) between the extracted end nodes. Route:
#   1. geom.tcl has measured each line strip in the GDS (build/layout/<cell>/geom/measured.txt)
#   2. pex_cut.py removes those strips (runs + bend squares) from TopMetal2 and labels each end with the
#      schematic node name; it also puts a ground-net pin on the Metal1 plane under each line end, so the
#      re-inserted line's ground terminal is the plane under its ends, not the cell's one vss pin
#   3. kpex extract --2.5D --mode RC --blackbox true (MIM caps stay kit devices) against the schematic with the
#      lines left out (its own LVS must match, or there is no netlist)
#   4. this script: node names made SPICE-safe, m=1 dropped (the kit subckts declare no m), pins reordered to
#      the schematic's, line instances appended.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
proc tclsh_geom {a} {
    set args [list [dict get $a cell] -src [dict get $a src]]
    set rc [catch {exec [info nameofexecutable] [file join [file dirname [info script]] geom.tcl] {*}$args 2>@1} msg]
    return [list $rc $msg]
}
set a [layout_args $argv [dict create -threads [ncores]]]
set cell [dict get $a cell]
set out [dict get $a out]
set gds [cell_gds $a]
set kpex [build_dir kpex venv bin kpex]
if {![file exists $kpex]} { puts stderr "PEX FAIL $cell: klayout-pex missing: run tclsh flow/layout/kpex_setup.tcl"; exit 1 }
if {![file exists $gds]} { puts stderr "PEX FAIL $cell: no layout $gds"; exit 1 }
set meas [file join $out geom measured.txt]
if {![file exists $meas] || ![file exists $meas.strips] || [file mtime $meas] < [file mtime $gds]} {
    # the strips to cut come from the geometry check's measurement of this very GDS
    lassign [tclsh_geom $a] rc msg
    if {![file exists $meas] || ![file exists $meas.strips] || [file mtime $meas] < [file mtime $gds]} { puts stderr "PEX FAIL $cell: no line measurement $meas: $msg"; exit 1 }
}
set pd [file join $out pex]
file delete -force $pd
file mkdir $pd
set d [net::parse [cell_spice $a] $cell]
set lines [net::line_types]
# strips to cut: the measured runs and corner squares (geom.py's <measured>.strips) + the schematic's end nodes
# and the line's ground node
set strips [dict create]
foreach l [split [read_file $meas.strips] \n] { if {[llength $l] >= 12} { dict set strips [lindex $l 0] [lrange $l 1 end] } }
set cuts ""; set line_insts {}
foreach i [dict get $d insts] {
    lassign $i name model nodes params
    if {$model ni $lines} continue
    if {![dict exists $strips X$name]} { puts stderr "PEX FAIL $cell: line X$name not measured"; exit 1 }
    append cuts "X$name [lrange $nodes 0 2] [join [dict get $strips X$name]]\n"
    lappend line_insts "X$name [join $nodes] $model l=[dict get $params l]"
}
write_file [file join $pd cuts.txt] $cuts
set cutgds [file join $pd $cell.cut.gds]
lassign [run_logged [file join $pd cut.log] "klayout -b -r '[file join [file dirname [info script]] pex_cut.py]' -rd gds='$gds' -rd cell=$cell -rd cuts='[file join $pd cuts.txt]' -rd out='$cutgds'"] rc -
if {$rc} { puts "PEX FAIL $cell: pex_cut.py:\n[log_tail [file join $pd cut.log]]"; exit 1 }
set ref [file join $pd $cell.open.cdl]
write_file $ref [net::lvs_reference [cell_spice $a] $cell open]
lassign [run_logged [file join $pd kpex.log] "'$kpex' extract --pdk ihp-sg13g2 --gds '$cutgds' --schematic '$ref' --cell $cell --2.5D --mode RC --blackbox true --threads [dict get $a -threads] --out-dir '[file join $pd run]'"] rc dt
set raw [glob -nocomplain [file join $pd run * *_k25d_pex_netlist.spice]]
if {$rc || ![llength $raw]} { puts "PEX FAIL $cell: kpex (exit $rc):\n[log_tail [file join $pd kpex.log] 25]"; exit 1 }
# ---- post-process -----------------------------------------------------------------------------------------
proc safe {n} {
    regsub -all {\\} $n "" n
    regsub -all {\$} $n "n" n
    regsub -all {[^A-Za-z0-9_]} $n "_" n
    return $n
}
set text [read_file [lindex $raw 0]]
regsub -all {\n\+} $text " " text
set body {}; set nr 0; set nc 0; set ndev 0; set extpins {}
foreach l [split $text \n] {
    set t [string trim $l]
    if {$t eq "" || [string index $t 0] eq "*"} continue
    set w [regexp -all -inline {\S+} $t]
    switch -glob -- [string toupper [lindex $w 0]] {
        .SUBCKT { set extpins [lrange $w 2 end]; continue }
        .ENDS { continue }
        R* { incr nr; lappend body "R[safe [string range [lindex $w 0] 1 end]] [safe [lindex $w 1]] [safe [lindex $w 2]] [lindex $w 3]"; continue }
        C* { incr nc; lappend body "C[safe [string range [lindex $w 0] 1 end]] [safe [lindex $w 1]] [safe [lindex $w 2]] [lindex $w 3]"; continue }
        X* {
            incr ndev
            set nodes {}; set ps {}; set model ""
            foreach x [lrange $w 1 end] {
                if {[string match *=* $x]} { if {![string match m=* $x]} { lappend ps $x } } else { lappend nodes $x }
            }
            set model [lindex $nodes end]
            set nn {}
            foreach x [lrange $nodes 0 end-1] { lappend nn [safe $x] }
            lappend body "Xd[safe [string range [lindex $w 0] 1 end]] [join $nn] $model [join $ps]"
            continue
        }
        default { puts "PEX FAIL $cell: unexpected line in the kpex netlist: $t"; exit 1 }
    }
}
set pins [dict get $d pins]
foreach p $pins {
    if {[safe $p] ne $p} { puts "PEX FAIL $cell: pin name '$p' is not SPICE-safe"; exit 1 }
}
set o "* $cell -- post-layout netlist (R+C, no inductance), generated by flow/layout/pex.tcl: do not edit\n"
append o "* from [file tail $gds]: klayout-pex 2.5D RC ($nr R, $nc C, $ndev kit devices), lines re-inserted with own RLGC models\n"
append o "* extracted pins: [join $extpins] -> schematic order\n"
append o ".subckt $cell [join $pins]\n"
append o [join $body \n] "\n"
append o "* ---- modelled lines between the extracted end nodes (models/lines.tbl, @MODELS@ library) ----\n"
append o [join $line_insts \n] "\n"
append o ".ends $cell\n"
set dst [build_dir pex $cell $cell.pex.spice]
write_file $dst $o
write_file [file join $pd summary.txt] "cell $cell R $nr C $nc devices $ndev lines [llength $line_insts] runtime_s $dt\n"
puts "PEX OK $cell: $dst ($ndev devices, $nr R, $nc C, [llength $line_insts] lines; [format %.0f $dt] s)"
