#!/usr/bin/env tclsh
# flow/layout/layout.tcl <cell> ?-src dir? -- draw a cell: run its <cell>.mag.tcl in Magic (batch, kit tech)
# with magic_lib.tcl, write build/layout/<cell>/<cell>.gds (+ <cell>.lines for the geometry check).
source [file join [file dirname [info script]] common.tcl]
set a [layout_args $argv]
set out [dict get $a out]
set cell [dict get $a cell]
set src [file join [dict get $a src] $cell.mag.tcl]
if {![file readable $src]} { puts stderr "layout source missing: $src"; exit 2 }
# stale .mag / GDS files silently give empty cells (toolchain facts): draw in a fresh folder, then swap it in
# whole (a concurrent drc/lvs of the same cell sees either the old or the new layout, never a half-written one)
set final $out
set out $final.new[pid]
file delete -force $out
file mkdir $out
set ::env(LAYOUT_DIR) $out
set ::env(LAYOUT_FLOW) [file dirname [file normalize [info script]]]
set ::env(CUSPRX_ROOT) [root]
write_file [file join $out run_magic.tcl] "source {[file join $::env(LAYOUT_FLOW) magic_lib.tcl]}
if {\[catch {source {$src}} err\]} { puts \"LAYOUT ERROR: \$err\"; puts \$::errorInfo; quit -noprompt }
quit -noprompt
"
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lassign [run_logged [file join $out magic.log] "cd '$out' && magic -dnull -noconsole -rcfile '$rc' run_magic.tcl </dev/null"] code dt
set log [read_file [file join $out magic.log]]
if {$code || [regexp {LAYOUT ERROR} $log] || ![file exists [file join $out $cell.gds]]} {
    puts stderr "LAYOUT FAIL $cell ([file join $out magic.log]):\n[log_tail [file join $out magic.log] 20]"
    file delete -force $final   ;# no stale GDS may stand in for a layout that failed to draw
    exit 1
}
file delete -force $final
file rename $out $final
puts "LAYOUT OK $cell: [cell_gds $a] ([format %.1f $dt] s)"
