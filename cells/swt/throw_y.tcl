#!/usr/bin/env tclsh
# cells/swt/throw_y.tcl ?-view sch|pex? ?-netlist path? ?-tag name? ?-temp T? -- what each throw of the switch puts
# on its node, seen at the rf pin with the arms and stubs taken out: the banks (5 x npn13G2), their base feeds and
# everything the view has around them (schematic: the bank-wiring model models/bank.tbl; pex: the extracted pad,
# stacks, tab, collector bands and plane). Both views are measured the same way, so the numbers compare one to one
# (issue #6: windowed vs full extraction, schematic vs extraction).
#   r_on  = Re Z of the throw whose control is 1 V;  x_on = Im Z
#   c_off = Im Y / w and r_off = 1 / Re Y of the throw whose control is 0 V
# 75 GHz, at typ/fast/slow (27 C unless -temp), rf1 on / rf2 off, then swapped. Each rf pin sees a 10 nH bench
# choke to ground (the stubs are gone; 0.2 % of the bank admittance) and a 10 pF DC block to its port, both
# removed from the figure (as in bench/dev.sp). Writes build/swt_throw/<tag>.txt ("corner throw key value").
source [file join [file dirname [info script]] .. .. flow lib.tcl]
source [root models gen_models.tcl]
source [root flow layout netlist.tcl]
set opt [dict create -view sch -netlist "" -tag "" -temp 27]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "usage: throw_y.tcl ?-view sch|pex? ?-netlist path? ?-tag name? ?-temp T?"; exit 2 }
    dict set opt $k $v
}
set view [dict get $opt -view]
set src [dict get $opt -netlist]
if {$src eq ""} { set src [expr {$view eq "pex" ? [build_dir pex swt swt.pex.spice] : [root cells swt swt.spice]}] }
set tag [dict get $opt -tag]
if {$tag eq ""} { set tag $view }
if {![file readable $src]} { puts stderr "throw_y: netlist $src missing"; exit 1 }
# the cell without its modelled lines (lines.tbl types): arms and stubs out, everything else in
set lines [net::line_types]
set keep {}; set cut 0
foreach l [split [read_file $src] \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[string match -nocase X* [lindex $w 0]]} {
        set model ""
        foreach x [lrange $w 1 end] { if {![string match *=* $x] && ![string match {;*} $x]} { set model $x } else { break } }
        if {$model in $lines} { incr cut; continue }
    }
    lappend keep $l
}
if {$cut != 4} { puts stderr "throw_y: expected 4 line instances (2 arms, 2 stubs) in $src, found $cut"; exit 1 }
set dir [build_dir swt_throw $tag]
file mkdir $dir
write_file [file join $dir swt_nolines.spice] [join $keep \n]
set body {
.include @MODELS@
.include @CELL@
.param vc1=1 vc2=0
Xsw rfc rf1 rf2 c1 c2 0 swt
Rrfc rfc 0 1meg
Vc1 c1 0 {vc1}
Vc2 c2 0 {vc2}
Lch1 rf1 0 10n
Lch2 rf2 0 10n
Cb1 rf1 p1 10p
Cb2 rf2 p2 10p
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
.control
let w = 2*3.14159265358979*75e9
let ych = 1/j(w*10e-9)
let zb = 1/j(w*10e-12)
sp lin 1 75e9 75e9
* Z seen at each pin: Z11/Z22 of the 2-port less the DC block, then the choke taken out in Y
let z1 = 50*(1+s_1_1)/(1-s_1_1) - zb
let z2 = 50*(1+s_2_2)/(1-s_2_2) - zb
let y2 = 1/z2 - ych
let ron1 = real(z1)
let xon1 = imag(z1)
let coff2 = imag(y2)/w*1e15
let roff2 = 1/real(y2)
echo "RESULT rf1_r_on $&ron1"
echo "RESULT rf1_x_on $&xon1"
echo "RESULT rf2_c_off $&coff2"
echo "RESULT rf2_r_off $&roff2"
alterparam vc1 = 0
alterparam vc2 = 1
reset
sp lin 1 75e9 75e9
let z1 = 50*(1+s_1_1)/(1-s_1_1) - zb
let z2 = 50*(1+s_2_2)/(1-s_2_2) - zb
let y1 = 1/z1 - ych
let ron2 = real(z2)
let xon2 = imag(z2)
let coff1 = imag(y1)/w*1e15
let roff1 = 1/real(y1)
echo "RESULT rf2_r_on $&ron2"
echo "RESULT rf2_x_on $&xon2"
echo "RESULT rf1_c_off $&coff1"
echo "RESULT rf1_r_off $&roff1"
.endc
.end
}
set body [string map [list @MODELS@ [models::ensure] @CELL@ [file join $dir swt_nolines.spice]] $body]
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set pids {}
foreach c [pdk::corners] {
    set rd [file join $dir $c]
    file mkdir $rd
    write_file [file join $rd deck.sp] "* swt throw admittance, $view, $c\n[pdk::lib_lines $c]\n.temp [dict get $opt -temp]\n$body"
    write_file [file join $rd .spiceinit] "[read_file [pdk::spiceinit]]\nset num_threads=1\n"
    lappend pids [exec sh -c "cd '$rd' && ngspice -b deck.sp > ngspice.log 2>&1" &]
}
# wait for the three runs
foreach p $pids { while {![catch {exec kill -0 $p}]} { after 200 } }
set out ""
set bad 0
puts [format "%-5s %-5s %9s %9s %9s %9s   (%s: %s)" corner throw r_on x_on c_off_fF r_off $view $src]
foreach c [pdk::corners] {
    set log [read_file [file join $dir $c ngspice.log]]
    set r [dict create]
    foreach {- k v} [regexp -all -inline -line {^RESULT\s+(\S+)\s+(\S+)\s*$} $log] { dict set r $k $v }
    foreach t {rf1 rf2} {
        set row {}
        foreach k {r_on x_on c_off r_off} {
            if {![dict exists $r ${t}_$k] || ![string is double -strict [dict get $r ${t}_$k]]} { incr bad; lappend row NaN; continue }
            lappend row [dict get $r ${t}_$k]
            append out "$c $t $k [dict get $r ${t}_$k]\n"
        }
        puts [format "%-5s %-5s %9s %9s %9s %9s" $c $t {*}[lmap x $row {if {$x eq "NaN"} { set x } else { format %.3f $x }}]]
    }
}
write_file [file join [build_dir swt_throw] $tag.txt] $out
if {$bad} { puts stderr "throw_y: $bad figure(s) missing (see [file join $dir * ngspice.log])"; exit 1 }
