#!/usr/bin/env tclsh
# flow/datasheet.tcl -- generate ip/datasheet.md (and its plots, ip/img/*.png) from the measured results only:
# no number in it is typed by hand. Inputs: spec/cusprx.spec, build/check/sch.dict (and pex.dict when the
# post-layout check ran), the results files (build/results), the Touchstone files the S-parameter benches write
# in their run folders (build/sim/<cell>/sp/...), the pin lists of the IP cells' netlists (.subckt lines) with the
# descriptions of ip/pins.tbl. usage: tclsh flow/datasheet.tcl ?-out FILE? ?-plots 0|1?
# Plots go to <dir of FILE>/img; -plots 0 skips drawing them (the markdown is the same: tests/test_ip.tcl compares
# the markdown only).
source [file join [file dirname [info script]] lib.tcl]
source [root flow ip pins.tcl]
source [root flow ip touchstone.tcl]

proc fmt {v} { if {$v eq ""} { return "-" }; return [format %.3g $v] }

proc load_check {view} {
    set p [build_dir check $view.dict]
    if {![file exists $p]} { return {} }
    return [read_file $p]
}

proc spec_table {sch pex} {
    set s "| figure | unit | brief | our limit | min | typ | max | worst corner | post-layout worst | margin | status |\n"
    append s "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row [parse_spec [root spec cusprx.spec]] {
        set id [dict get $row id]
        set brief [expr {[dict get $row brief] eq "- -" ? "-" : [join [dict get $row brief] " "]}]
        set ours [join [dict get $row ours] " "]
        set vals {}; set typ ""; set worstc "-"; set st "not measured"; set margin "-"
        if {[dict exists $sch $id]} {
            set st [dict get $sch $id status]
            if {[dict exists $sch $id values]} {
                set vals [dict get $sch $id values]
                if {[dict exists $vals typ]} { set typ [dict get $vals typ] } elseif {[dict exists $vals nom]} { set typ [dict get $vals nom] }
                set w [worst_of [dict get $row ours] [dict values $vals]]
                foreach {c v} $vals { if {$v == $w} { set worstc $c } }
                set margin [fmt [limit_margin [dict get $row ours] $w]]
            }
        }
        set mn [expr {[llength $vals] ? [fmt [tcl::mathfunc::min {*}[dict values $vals]]] : "-"}]
        set mx [expr {[llength $vals] ? [fmt [tcl::mathfunc::max {*}[dict values $vals]]] : "-"}]
        set post "-"
        if {[dict exists $pex $id worst] && [dict get $pex $id worst] ne ""} {
            set post "[fmt [dict get $pex $id worst]] ([dict get $pex $id status])"
        }
        append s "| [dict get $row figure] | [dict get $row unit] | $brief | $ours | $mn | [fmt $typ] | $mx | $worstc | $post | $margin | $st |\n"
    }
    return $s
}

# pin table of one IP cell: the .subckt order of its netlist, descriptions from ip/pins.tbl
proc pin_table {cell netlist} {
    set desc [ippins::table $cell]
    set s "| pin | direction | function |\n|---|---|---|\n"
    foreach p [ippins::subckt_pins $netlist $cell] {
        set d [expr {[dict exists $desc $p] ? [dict get $desc $p] : {- -}}]
        append s "| $p | [lindex $d 0] | [lindex $d 1] |\n"
    }
    return $s
}

# results of one bench at 27 C per corner: table of the listed keys {key label ...} (every key when keys = {})
proc results_table {id {keys {}}} {
    set r {}
    foreach c [pdk::corners] {
        set f [result_file $id sch $c 27]
        if {[file exists $f] && ![catch {read_results $f} d] && [dict exists $d _status] && [dict get $d _status] eq "OK"} {
            dict set r $c $d
        }
    }
    if {![dict size $r]} { return "(bench $id not run)\n" }
    if {![llength $keys]} {
        foreach k [dict keys [lindex [dict values $r] 0]] { if {![string match _* $k]} { lappend keys $k $k } }
    }
    set s "| quantity | [join [pdk::corners] { | }] |\n|---[string repeat |--- [llength [pdk::corners]]]|\n"
    foreach {k label} $keys {
        set row "| $label |"
        foreach c [pdk::corners] {
            append row " [expr {[dict exists $r $c $k] ? [fmt [dict get $r $c $k]] : "-"}] |"
        }
        append s "$row\n"
    }
    return $s
}

# gnuplot of |S| in dB from the Touchstone files of one bench state at 27 C, one curve per corner and S-term.
# terms: {i j label ...}. Returns the markdown image line, or "" when no file exists.
proc sparam_plot {imgdir name title id file terms draw} {
    # schematic at every corner, and the post-layout (pex) runs where the extracted view has been simulated
    set data {}
    foreach v {sch pex} {
        foreach c [pdk::corners] {
            set f [file join [ipts::run_dir $id $v $c 27] $file]
            if {[file exists $f]} { dict set data [expr {$v eq "sch" ? $c : "$c $v"}] $f }
        }
    }
    if {![dict size $data]} { return "" }
    set png [file join $imgdir $name.png]
    if {$draw} {
        file mkdir $imgdir
        set plots {}
        set tmp [build_dir datasheet $name]
        file mkdir $tmp
        # colour = S-term, dash = corner and view (solid typ, dashed fast, dotted slow, then the post-layout runs)
        set ci 0
        dict for {c f} $data {
            set ts [ipts::parse $f]
            incr ci
            set ti 0
            foreach {i j label} $terms {
                incr ti
                set dat [file join $tmp [string map {{ } _} $c]_S$i$j.dat]
                set txt ""
                foreach fr [dict get $ts freqs] v [ipts::sdb $ts $i $j] { append txt "[expr {$fr/1e9}] $v\n" }
                write_file $dat $txt
                lappend plots "'$dat' with lines lw 2 lc $ti dt $ci title '$label $c'"
            }
        }
        set gp "set terminal pngcairo size 1000,480\nset output '$png'\nset grid\nset xlabel 'frequency (GHz)'\n"
        append gp "set ylabel '|S| (dB)'\nset title '$title'\nset key outside right\nplot [join $plots {, }]\n"
        write_file [file join $tmp plot.gp] $gp
        if {[catch {exec gnuplot [file join $tmp plot.gp] 2>@1} msg]} { puts stderr "datasheet: gnuplot failed on $name: $msg" }
    }
    return "!\[$name\](img/$name.png)\n"
}

proc plots_section {imgdir draw} {
    set s ""
    append s [sparam_plot $imgdir swt_rx "Switch + pad, receive state (v1 high, v2 low)" swt/sp sp_rx.s3p \
                  {3 1 {S31 (IL, rfc->rf2)} 2 1 {S21 (isolation, rfc->rf1)} 1 1 {S11} 3 3 {S33}} $draw]
    append s [sparam_plot $imgdir swt_tx "Switch + pad, transmit state (v1 low, v2 high)" swt/sp sp_tx.s3p \
                  {2 1 {S21 (IL, rfc->rf1)} 3 1 {S31 (isolation, rfc->rf2)} 2 2 {S22}} $draw]
    # the front-end's Touchstone file(s), when its sp bench writes them: every S_i1 and the port-1 match
    foreach f [ipts::files_in [ipts::run_dir frontend/sp sch typ 27]] {
        set n [regexp -inline {\d+} [file extension $f]]
        set terms {}
        for {set i 1} {$i <= $n} {incr i} { lappend terms $i 1 "S${i}1" }
        set name frontend_[file rootname [file tail $f]]
        append s [sparam_plot $imgdir $name "Front-end, [file tail $f]" frontend/sp [file tail $f] $terms $draw]
    }
    # the blocks' own report plots (switch, LNA, sensor), drawn by their report scripts from their results
    foreach png [lsort [glob -nocomplain [root reports img {{swt,lna,frontend,sensor}_*.png}]]] {
        append s "!\[[file rootname [file tail $png]]\](../reports/img/[file tail $png])\n"
    }
    return $s
}

proc main {argv} {
    set o [dict create -out [root ip datasheet.md] -plots 1]
    foreach {k v} $argv { dict set o $k $v }
    set out [dict get $o -out]
    set sch [load_check sch]
    set pex [load_check pex]
    if {![llength $sch]} { puts stderr "datasheet: no schematic check results ([build_dir check sch.dict]): run make sim check first"; exit 1 }
    set s "# CUSPRX datasheet\n\nGenerated by flow/datasheet.tcl from the measured results files; do not edit by hand.\n"
    append s "E-band (75 GHz) receive front-end on IHP SG13G2: quarter-wave shunt SPDT switch of reverse-saturated\n"
    append s "npn13G2, two-stage LNA (CE + balun + differential cascode) and a delta-VBE PTAT sensor retargeting the bias.\n\n"
    append s "## Specification at 75 GHz (min/typ/max over the typ, fast and slow corners and the bench temperatures)\n\n"
    append s "min / typ / max, margin and status are the schematic's; the post-layout (R+C extracted) worst carries its\n"
    append s "own PASS / FAIL, and \"-\" there is a figure the extracted view has not produced: the sign-off is the\n"
    append s "post-layout column (reports/signoff.md, reports/signoff_table.md).\n\n"
    append s [spec_table $sch $pex] "\n"
    append s "## Pins\n\nFront-end top (`.subckt frontend`, xschem symbol ip/symbols/cusprx_frontend.sym):\n\n"
    append s [pin_table frontend [root cells frontend frontend.spice]]
    append s "\nSensor (`.subckt sensor`, ip/symbols/cusprx_sensor.sym):\n\n"
    append s [pin_table sensor [root cells sensor sensor.spice]]
    append s "\n## Operating conditions at 27 C\n\nFront-end (frontend/op bench):\n\n"
    append s [results_table frontend/op]
    append s "\nSwitch control pins (swt/op bench, receive state):\n\n"
    append s [results_table swt/op {i_dc_ma {control current, mA} vbe_max_v {shunt-bank VBE, V}}]
    append s "\nSensor (sensor/temp bench, sensor rail):\n\n"
    append s [results_table sensor/temp {v27_mv {vptat at 27 C, mV} slope_mv_c {slope, mV/C} vm40_mv {vptat at -40 C, mV} v125_mv {vptat at 125 C, mV} i27_ua {supply current at 27 C, uA} nl_c {nonlinearity after two-point trim, C}}]
    append s "\n## Plots\n\n"
    append s [plots_section [file join [file dirname $out] img] [dict get $o -plots]]
    write_file $out $s
    puts "datasheet written: $out"
}
main $argv
