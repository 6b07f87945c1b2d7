#!/usr/bin/env tclsh
# flow/layout/geom.tcl <cell> ?-src dir? -- geometry check of the drawn lines against what the RLGC model used.
# For every line instance of the schematic (type in models/lines.tbl, length = its l=), measure the GDS
# (geom.py, KLayout) and hold:
#   width      = lines.tbl width        +- width_tol_um   (5 nm grid; Z0 moves < 0.1 ohm per 0.05 um at 17.5 um)
#   length     = netlist l=             +- len_tol_um     (1 um = 0.18 % of lambda/4 = 0.3 deg at 75 GHz)
#                a bent line (ms_path) is measured as its centreline: the straight runs + w per 90-degree bend
#                (50 % mitre; /work/brief/bent_lines.md, reports/swt.md "Bent lines")
#   spacing    lateral gap to any other TopMetal2 >= 2 h  (the model is an isolated microstrip: a neighbour
#              closer than about 2 h pulls Z0 by more than a few %; h = 9.73 um, models/stack.tcl)
#   ground     Metal1 under the strip widened by 2 h per side >= 85 %  (the model's ground is a plane under the
#              line; the slits of Slt.c.M1 take 3 x 20 of every 25 x 28 um = 8.6 %)
# Bank-wiring models (models/bank.tbl, instances of the schematic whose model is a bank row): geom_bank.py measures
# the drawn throw pad, device column, stacks, tab and the PCell's emitter wiring at each model_mark of the layout,
# and every field of the row must hold: lengths +- bank_tol_um, cut counts exact on every device, all devices
# drawn alike (plates and pitch within bank_tol_um), the arm and stub landing as ms50 strips.
# Prints one row per line and "GEOM OK <cell>" or "GEOM FAIL <cell>: ..." (exit 1).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [root models stack.tcl]
set h_um [dict get $stack::height_um TopMetal2,Metal1]
set width_tol_um 0.05
set len_tol_um 1.0
set spacing_min_um [expr {2.0 * $h_um}]
set margin_um [expr {2.0 * $h_um}]
set gnd_cov_min 0.85
set bank_tol_um 0.05      ;# 10 x the 5 nm grid; the model's C moves < 0.5 % per 0.05 um on the narrowest part (0.7 um straps)

set a [layout_args $argv]
set cell [dict get $a cell]
set gds [cell_gds $a]
set side [file join [dict get $a out] $cell.lines]
if {![file exists $gds] || ![file exists $side]} { puts stderr "GEOM FAIL $cell: no layout (run layout.tcl first)"; exit 1 }
# widths of the line types
set widths [dict create]
foreach l [split [read_file [root models lines.tbl]] \n] {
    set t [string trim $l]
    if {$t ne "" && [string index $t 0] ne "#"} { dict set widths [lindex $t 0] [lindex $t 2] }
}
# where the layout script started each line (search hints only)
set where [dict create]
foreach l [split [read_file $side] \n] {
    if {[llength $l] >= 6} { lassign $l inst type x y dir; dict set where $inst [list $x $y $dir] }
}
set d [net::parse [cell_spice $a] $cell]
set hints ""
set want {}
foreach i [dict get $d insts] {
    lassign $i name model nodes params
    if {![dict exists $widths $model]} continue
    set inst X$name
    set l_um [expr {[net::value [dict get $params l]] * 1e6}]
    lappend want [list $inst $model $l_um [dict get $widths $model]]
    if {[dict exists $where $inst]} { append hints "$inst [join [dict get $where $inst]]\n" }
}
set gd [file join [dict get $a out] geom]
file mkdir $gd
write_file [file join $gd hints.txt] $hints
set res [file join $gd measured.txt]
file delete -force $res
lassign [run_logged [file join $gd geom.log] "klayout -b -r '[file join [file dirname [info script]] geom.py]' \
    -rd gds='$gds' -rd cell=$cell -rd lines='[file join $gd hints.txt]' -rd result='$res' -rd grid=0.5 \
    -rd spacing_um=$spacing_min_um -rd margin_um=$margin_um"] rc dt
if {$rc || ![file exists $res]} { puts "GEOM FAIL $cell: geom.py failed:\n[log_tail [file join $gd geom.log]]"; exit 1 }
set got [dict create]
foreach l [split [read_file $res] \n] { if {[llength $l] == 9} { dict set got [lindex $l 0] [lrange $l 1 4] } }
set bad {}
puts [format "%-8s %-5s %9s %9s %8s %8s %9s %6s" inst type l_model l_drawn w_model w_drawn space_um gnd%]
foreach wnt $want {
    lassign $wnt inst type l_um w_um
    if {![dict exists $got $inst]} { lappend bad "$inst: not drawn (no ms_line $inst in the layout)"; continue }
    lassign [dict get $got $inst] w len sp cov
    puts [format "%-8s %-5s %9.2f %9.2f %8.2f %8.2f %9.2f %6.1f" $inst $type $l_um $len $w_um $w $sp [expr {100*$cov}]]
    if {abs($w - $w_um) > $width_tol_um} { lappend bad [format "%s: width %.3f um, model %.3f um (tol %.2f)" $inst $w $w_um $width_tol_um] }
    if {abs($len - $l_um) > $len_tol_um} { lappend bad [format "%s: length %.2f um, model %.2f um (tol %.1f)" $inst $len $l_um $len_tol_um] }
    if {$sp >= 0 && $sp < $spacing_min_um} { lappend bad "$inst: TopMetal2 neighbour at $sp um < [format %.2f $spacing_min_um] um (2 h)" }
    if {$cov < $gnd_cov_min} { lappend bad "$inst: Metal1 ground under [format %.1f [expr {100*$cov}]] % of the strip + 2 h margin (< [expr {100*$gnd_cov_min}] %)" }
}
# ---- bank-wiring models ----
source [root models bank.tcl]
set bank_insts {}
foreach i [dict get $d insts] {
    lassign $i name model nodes params
    if {$model in [bank::names]} { lappend bank_insts [list X$name $model] }
}
if {[llength $bank_insts]} {
    set marks ""
    foreach bi $bank_insts {
        lassign $bi inst model
        if {![dict exists $where $inst]} { lappend bad "$inst: bank $model not marked in the layout (model_mark $inst)"; continue }
        append marks "$inst $model [join [dict get $where $inst]]\n"
    }
    write_file [file join $gd bank_marks.txt] $marks
    set bres [file join $gd bank_measured.txt]
    file delete -force $bres
    lassign [run_logged [file join $gd geom_bank.log] "klayout -b -r '[file join [file dirname [info script]] geom_bank.py]' \
        -rd gds='$gds' -rd cell=$cell -rd marks='[file join $gd bank_marks.txt]' -rd result='$bres'"] rc dtb
    if {$rc || ![file exists $bres]} { puts "GEOM FAIL $cell: geom_bank.py failed:\n[log_tail [file join $gd geom_bank.log]]"; exit 1 }
    set bgot [dict create]
    foreach l [split [read_file $bres] \n] {
        if {[llength $l] < 3} continue
        set m [dict create]
        foreach kv [lrange $l 2 end] { lassign [split $kv =] k v; dict set m $k $v }
        dict set bgot [lindex $l 0] $m
    }
    set counts {ndev strap_n via2 via3 via4 tv1 tv2}
    foreach bi $bank_insts {
        lassign $bi inst model
        if {![dict exists $bgot $inst]} { lappend bad "$inst: bank not measured"; continue }
        set m [dict get $bgot $inst]
        if {[dict exists $m error]} { lappend bad "$inst: [dict get $m error]"; continue }
        set row [bank::row $model]
        set msg {}
        foreach k $bank::fields {
            set bwant [dict get $row $k]
            if {$k in {via2 via3 via4 tv1 tv2}} {
                foreach mm {min max} {
                    if {[dict get $m ${k}_$mm] != $bwant} { lappend bad "$inst: $k cuts [dict get $m ${k}_$mm] ($mm over the devices), model $bwant" }
                }
                lappend msg "$k [dict get $m ${k}_min]"
                continue
            }
            set got [dict get $m $k]
            lappend msg "$k $got"
            if {$k in $counts} {
                if {$got != $bwant} { lappend bad "$inst: $k $got, model $bwant" }
            } elseif {abs($got - $bwant) > $bank_tol_um} {
                lappend bad [format "%s: %s %.3f um, model %.3f um (tol %.2f)" $inst $k $got $bwant $bank_tol_um]
            }
        }
        foreach k {dev_pitch_spread stk_spread} {
            if {[dict get $m $k] > $bank_tol_um} { lappend bad "$inst: devices not drawn alike ($k [dict get $m $k] um)" }
        }
        set wl [dict get $widths ms50]
        if {abs([dict get $m landing_w] - $wl) > $width_tol_um} { lappend bad "$inst: arm/stub landing on the pad [dict get $m landing_w] um wide, not ms50 ($wl um)" }
        puts "$inst $model: [join $msg {, }]"
    }
}
write_file [file join $gd summary.txt] "cell $cell lines [llength $want] bad [llength $bad] runtime_s $dt\n[join $bad \n]\n"
if {[llength $bad]} { puts "GEOM FAIL $cell:\n  [join $bad "\n  "]"; exit 1 }
puts "GEOM OK $cell: [llength $want] line(s)[expr {[llength $bank_insts] ? " and [llength $bank_insts] bank(s) (models/bank.tbl, +-$bank_tol_um um, cuts exact)" : ""}] within width +-$width_tol_um um, length +-$len_tol_um um, spacing >= [format %.1f $spacing_min_um] um, ground >= [expr {int(100*$gnd_cov_min)}] % ([format %.1f $dt] s)"
# the drawn wiring pieces of models/wiring.tbl (issue #7): flow/layout/geom_wiring.tcl, same verdict rules
if {[catch {exec [info nameofexecutable] [file join [file dirname [info script]] geom_wiring.tcl] {*}$argv 2>@1} msg]} { puts $msg; exit 1 }
if {![string match "*no wiring pieces*" $msg]} { puts $msg }
