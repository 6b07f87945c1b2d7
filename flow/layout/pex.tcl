#!/usr/bin/env tclsh
# flow/layout/pex.tcl <cell> ?-src dir? ?-threads N? ?-via_cluster_um2 A? ?-via_cluster_min_cuts N? ?-force 1? -- R+C extraction (no inductance) to
# build/pex/<cell>/<cell>.pex.spice: a subckt with the schematic's name and pins, kit devices with their drawn
# sizes, wiring R and C from klayout-pex (2.5D engine, RC mode), and the modelled lines re-inserted as their own
# RLGC subckts (ms50/ms70) between the extracted end nodes. Route:
#   1. geom.tcl has measured each line strip in the GDS (build/layout/<cell>/geom/measured.txt)
#   2. pex_cut.py removes those strips (runs + bend squares) from TopMetal2 and labels each end with the
#      schematic node name; it also puts a ground-net pin on the Metal1 plane under each line end, so the
#      re-inserted line's ground terminal is the plane under its ends, not the cell's one vss pin
#      and (speed, issue #6) replaces every via array of >= via_cluster_um2 (default 50 um2; 0 = off) by one cut of
#      the same total area: same via R, far fewer R nodes (pex_cut.py header; reports/layout.md "Extraction speed"),
#      when those arrays hold >= via_cluster_min_cuts (5000) cuts in all; other cells keep their vias as drawn
#   3. kpex extract --2.5D --mode RC --blackbox true (MIM caps stay kit devices) against the schematic with the
#      lines left out (its own LVS must match, or there is no netlist)
#   4. this script: node names made SPICE-safe, m=1 dropped (the kit subckts declare no m), pins reordered to
#      the schematic's, line instances appended; every R given the kit's metal TC1 (kpex writes DC values at
#      tnom; the kit's own extracted-R model Rparasitic carries TC1 3.53e-3: models/stack.tcl).
#   5. line ends by position (issue #7): kpex names a net's node after the net at one device terminal, so a line
#      put back "between the end nets" hung on device pins, not where it is drawn. Each line end is re-attached
#      to the extracted node of its net nearest the drawn strip end (pex_cut.py's <cut>.ends), TopMetal2 nodes
#      first (the strip is TopMetal2); node positions come from kpex's report (<cell>_k25d_pex_report.rdb.gz).
#   6. kit npn pin metal not counted twice (issue #6): the npn13G2 model's terminals are the PCell's pins (C and B
#      the Metal1 strips, E the Metal2 over the emitters, SG13_dev pin shapes 8/2 and 10/2), but kpex puts the
#      device's E terminal on ONE emitter's Metal1 strap, so all emitter current crossed that strap's Via1 cuts
#      (about 1.1 ohm at Nx=4 instead of the 4-strap path). Every R whose two nodes lie on Metal1/Metal2 inside a
#      device box (kpex's terminal polygons of that npn, grown by the C strip's half width) becomes a short.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] .. .. models stack.tcl]
proc tclsh_geom {a} {
    set args [list [dict get $a cell] -src [dict get $a src]]
    set rc [catch {exec [info nameofexecutable] [file join [file dirname [info script]] geom.tcl] {*}$args 2>@1} msg]
    return [list $rc $msg]
}
# via arrays at least this big (um2, merged cluster area) become one cut in the extraction copy: the switch's 20 x 20
# um stub ground stacks (400 um2) and the MIM caps' 10 x 10 um plate stacks; the bank's 9 x 1 um emitter stacks stay
set via_cluster_default_um2 50.0
# ... and only when those arrays hold >= this many cuts in all (where it pays off: the C distribution is quadratic in
# the nodes of a net; the switch has 17000 such cuts, lna1 1500 and extracts in about a minute either way)
set via_cluster_min_cuts 5000
set a [layout_args $argv [dict create -threads [ncores] -via_cluster_um2 $via_cluster_default_um2 -via_cluster_min_cuts $via_cluster_min_cuts -force 0]]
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
# the last kpex run is kept in build/pex/<cell>/kpex_cache (build/layout/<cell> is wiped by every layout run) and
# reused below when kpex would read exactly the same inputs again
set cache [build_dir pex $cell kpex_cache]
file delete -force $pd
file mkdir $pd
set d [net::parse [cell_spice $a] $cell]
set lines [net::line_types]
# strips to cut: the measured runs and corner squares (geom.py's <measured>.strips) + the schematic's end nodes
# and the line's ground node
set strips [dict create]
foreach l [split [read_file $meas.strips] \n] { if {[llength $l] >= 12} { dict set strips [lindex $l 0] [lrange $l 1 end] } }
set cuts ""; set line_insts {}
# the extraction's reference (lines left out); line ends take its net names: a node joined to others by drawn
# wiring pieces (models/wiring.tbl) is one net there, named as the reference names it
set ref [file join $pd $cell.open.cdl]
write_file $ref [net::lvs_reference [cell_spice $a] $cell open]
foreach i [dict get $d insts] {
    lassign $i name model nodes params
    if {$model ni $lines} continue
    set nodes [lmap x $nodes {net::ref_name $x}]
    if {![dict exists $strips X$name]} { puts stderr "PEX FAIL $cell: line X$name not measured"; exit 1 }
    append cuts "X$name [lrange $nodes 0 2] [join [dict get $strips X$name]]\n"
    lappend line_insts [list X$name $nodes $model [dict get $params l]]
}
write_file [file join $pd cuts.txt] $cuts
set cutgds [file join $pd $cell.cut.gds]
lassign [run_logged [file join $pd cut.log] "klayout -b -r '[file join [file dirname [info script]] pex_cut.py]' -rd gds='$gds' -rd cell=$cell -rd cuts='[file join $pd cuts.txt]' -rd out='$cutgds' -rd via_cluster_um2=[dict get $a -via_cluster_um2] -rd via_cluster_min_cuts=[dict get $a -via_cluster_min_cuts]"] rc -
if {$rc} { puts "PEX FAIL $cell: pex_cut.py:\n[log_tail [file join $pd cut.log]]"; exit 1 }
# kpex run cache: the key is what kpex reads (the cut GDS with its date fields masked, the reference, the
# options, the patched kpex install); the same key as the kept run -> that run is reused ("-force 1" never reuses)
proc gds_digest {path} {
    # GDSII records: 2-byte length, 2-byte type; BGNLIB (0x0102) and BGNSTR (0x0502) carry 12 date words that
    # change with every write: masked
    set f [open $path rb]; set b [read $f]; close $f
    set n [string length $b]; set i 0; set out {}
    while {$i + 4 <= $n} {
        binary scan $b @${i}Su len
        binary scan $b @[expr {$i + 2}]Su typ
        if {$len < 4} break
        if {$typ == 0x0102 || $typ == 0x0502} { append out [string range $b $i [expr {$i + 3}]] } else { append out [string range $b $i [expr {$i + $len - 1}]] }
        incr i $len
    }
    return "[zlib crc32 $out] [zlib adler32 $out] [string length $out]"
}
set kopts "--2.5D --mode RC --blackbox true"
set stampf [file join [file dirname $kpex] .. .cusprx_patched]
set key "kpex [file normalize $kpex] [expr {[file exists $stampf] ? [file mtime $stampf] : 0}] $kopts cell $cell gds [gds_digest $cutgds] ref [zlib crc32 [read_file $ref]]"
set reuse 0
if {![dict get $a -force] && [file exists [file join $cache run.key]] && [file isdirectory [file join $cache run]] && [read_file [file join $cache run.key]] eq $key} {
    file copy [file join $cache run] [file join $pd run]
    write_file [file join $pd kpex.log] "kpex run reused from $cache: same cut GDS, reference and options\n"
    set rc 0; set dt 0.0; set reuse 1
} else {
    file delete -force $cache
    lassign [run_logged [file join $pd kpex.log] "'$kpex' extract --pdk ihp-sg13g2 --gds '$cutgds' --schematic '$ref' --cell $cell $kopts --threads [dict get $a -threads] --out-dir '[file join $pd run]'"] rc dt
    if {!$rc} { file mkdir $cache; file copy [file join $pd run] [file join $cache run]; write_file [file join $cache run.key] $key }
}
set raw [glob -nocomplain [file join $pd run * *_k25d_pex_netlist.spice]]
if {$rc || ![llength $raw]} { puts "PEX FAIL $cell: kpex (exit $rc):\n[log_tail [file join $pd kpex.log] 25]"; exit 1 }
# ---- post-process -----------------------------------------------------------------------------------------
proc safe {n} {
    regsub -all {\\} $n "" n
    regsub -all {\$} $n "n" n
    regsub -all {[^A-Za-z0-9_]} $n "_" n
    return $n
}
# kpex report: every R-network node with its net, layer and bounding box (um)
proc rdb_nodes {rdb} {
    set f [open $rdb rb]; set t [zlib gunzip [read $f]]; close $f
    set nodes {}
    foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $t] {
        if {![regexp {Networks\.'Net ([^']+)'\.Nodes\.'\[([^\]]*)\] [^']*?port net (\S+), layer (\w+)'} $it - net kind node layer]} continue
        if {![regexp {<value>polygon: \(([^)]*)\)</value>} $it - pts]} continue
        set xs {}; set ys {}
        foreach p [split $pts ";"] { lassign [split $p ,] x y; lappend xs $x; lappend ys $y }
        lappend nodes [list $net $node $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys] $kind]
    }
    return $nodes
}
# kpex report: one box (um) per kit npn13G2, the bbox of its terminal polygons grown by grow_um
proc rdb_npn_boxes {rdb grow_um} {
    set f [open $rdb rb]; set t [zlib gunzip [read $f]]; close $f
    set bb [dict create]
    foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $t] {
        if {![regexp {<category>'\[R\] Extraction Request'\.Devices\.'(\S+): npn13G2'\.Terminals} $it - dev]} continue
        if {![regexp {<value>polygon: \(([^)]*)\)</value>} $it - pts]} continue
        foreach p [split $pts ";"] { lassign [split $p ,] x y; dict lappend bb $dev $x $y }
    }
    set boxes {}
    dict for {dev xy} $bb {
        set xs {}; set ys {}
        foreach {x y} $xy { lappend xs $x; lappend ys $y }
        lappend boxes [list [expr {[tcl::mathfunc::min {*}$xs] - $grow_um}] [expr {[tcl::mathfunc::min {*}$ys] - $grow_um}] \
                           [expr {[tcl::mathfunc::max {*}$xs] + $grow_um}] [expr {[tcl::mathfunc::max {*}$ys] + $grow_um}]]
    }
    return $boxes
}
# is netlist node $n on Metal1/Metal2 inside one of the npn boxes? ($geo: node -> {layer x1 y1 x2 y2})
proc in_npn_pin_metal {geo boxes n} {
    if {![dict exists $geo $n]} { return 0 }
    lassign [dict get $geo $n] layer x1 y1 x2 y2
    if {$layer ni {Metal1 Metal2}} { return 0 }
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        if {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} { return 1 }
    }
    return 0
}
proc root_of {n} {
    while {[dict exists $::merged $n]} { set n [dict get $::merged $n] }
    return $n
}
# distance (um) from a point to a box
proc box_dist {x y x1 y1 x2 y2} {
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]; set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}
# the netlist node of net $net nearest (x, y): TopMetal2 nodes first, any layer if the net has none there;
# only nodes the netlist uses (in $used). Returns {node distance_um layer} or "" if the net has no node.
proc nearest_node {nodes used net x y} {
    foreach pass {TopMetal2 *} {
        set best ""
        foreach n $nodes {
            lassign $n nnet node layer x1 y1 x2 y2
            if {$nnet ne $net || ![string match $pass $layer] || ![dict exists $used [safe $node]]} continue
            set d [box_dist $x $y $x1 $y1 $x2 $y2]
            if {$best eq "" || $d < [lindex $best 1]} { set best [list [safe $node] $d $layer] }
        }
        if {$best ne ""} { return $best }
    }
    return ""
}
set text [read_file [lindex $raw 0]]
regsub -all {\n\+} $text " " text
set body {}; set nr 0; set nc 0; set ndev 0; set extpins {}; set ninf 0
foreach l [split $text \n] {
    set t [string trim $l]
    if {$t eq "" || [string index $t 0] eq "*"} continue
    set w [regexp -all -inline {\S+} $t]
    switch -glob -- [string toupper [lindex $w 0]] {
        .SUBCKT { set extpins [lrange $w 2 end]; continue }
        .ENDS { continue }
        R* {
            # kpex 0.6.12 writes "inf" for the R between two nodes of one piece of metal (an npn's Metal2 emitter
            # pin shape and a Metal2 plate drawn over it; a zero-width contact): a short, not an open (left out, the
            # device's terminal hung on that node alone)
            set rv [lindex $w 3]
            if {[string tolower $rv] eq "inf"} { incr ninf; set rv 1e-3 }
            # every extracted metal/via R carries the kit's parasitic-R TC1 (models/stack.tcl, metal TCR)
            incr nr; lappend body "R[safe [string range [lindex $w 0] 1 end]] [safe [lindex $w 1]] [safe [lindex $w 2]] $rv [stack::tc_dc]"; continue
        }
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
# ---- line ends by position ---------------------------------------------------------------------------------
set used [dict create]
foreach b $body { foreach x [lrange $b 1 end] { dict set used $x 1 } }
foreach p $extpins { dict set used [safe $p] 1 }
set rdb [glob -nocomplain [file join $pd run * *_k25d_pex_report.rdb.gz]]
if {![llength $rdb]} { puts "PEX FAIL $cell: no kpex report (node positions) under [file join $pd run]"; exit 1 }
set rnodes [rdb_nodes [lindex $rdb 0]]
set ends [dict create]
foreach l [split [read_file $cutgds.ends] \n] { if {[llength $l] == 5} { dict set ends [lindex $l 0],[lindex $l 1] [lrange $l 2 4] } }
set attach {}; set line_text {}
foreach li $line_insts {
    lassign $li inst nodes model len
    foreach k {a b} i {0 1} {
        if {![dict exists $ends $inst,$k]} { puts "PEX FAIL $cell: no drawn end $k of $inst in $cutgds.ends"; exit 1 }
        lassign [dict get $ends $inst,$k] net x y
        set nn [nearest_node $rnodes $used $net $x $y]
        if {$nn eq ""} { puts "PEX FAIL $cell: net $net (end $k of $inst) has no extracted node"; exit 1 }
        lset nodes $i [lindex $nn 0]
        lappend attach [format "* %s end %s (%s at %.2f, %.2f um) -> %s on %s, %.2f um away" $inst $k $net $x $y [lindex $nn 0] [lindex $nn 2] [lindex $nn 1]]
    }
    lappend line_text "$inst [join $nodes] $model l=$len"
}
# ---- kit npn pin metal: R inside each device box shorted (step 6) ------------------------------------------
set npn_c_half_um 0.25  ;# the C terminal polygon is a line along the middle of the PCell's 0.44 um C strip
set boxes [rdb_npn_boxes [lindex $rdb 0] $npn_c_half_um]
set geo [dict create]
foreach n $rnodes {
    lassign $n nnet node layer x1 y1 x2 y2 kind
    dict set geo [safe $node] [list $layer $x1 $y1 $x2 $y2]
}
foreach n $rnodes {
    # a net without a pin has its canonical node (a device terminal, <net>.P0.<layer>) written as the bare net name
    lassign $n nnet node layer x1 y1 x2 y2 kind
    if {$kind eq "Device Terminal" && ![dict exists $geo [safe $nnet]]} { dict set geo [safe $nnet] [list $layer $x1 $y1 $x2 $y2] }
}
set ::merged [dict create]; set nclip 0; set kept {}
set pinset [lmap p $extpins {safe $p}]
foreach b $body {
    lassign $b name a c
    if {[string index $name 0] eq "R" && [in_npn_pin_metal $geo $boxes $a] && [in_npn_pin_metal $geo $boxes $c]} {
        set ra [root_of $a]; set rc [root_of $c]
        if {$ra in $pinset} { lassign [list $rc $ra] ra rc }  ;# a pin name stays the merged node's name
        if {$ra ne $rc} { dict set ::merged $ra $rc }
        incr nclip; continue
    }
    lappend kept $b
}
set body [lmap b $kept {lmap x $b {root_of $x}}]
set line_text [lmap b $line_text {lmap x $b {root_of $x}}]
set pins [dict get $d pins]
foreach p $pins {
    if {[safe $p] ne $p} { puts "PEX FAIL $cell: pin name '$p' is not SPICE-safe"; exit 1 }
}
set o "* $cell -- post-layout netlist (R+C, no inductance), generated by flow/layout/pex.tcl: do not edit\n"
append o "* from [file tail $gds]: klayout-pex 2.5D RC ($nr R, $nc C, $ndev kit devices), lines re-inserted with own RLGC models\n"
if {$ninf} { append o "* $ninf R written \"inf\" by kpex (one metal piece, two pin nodes) taken as 1 mohm shorts\n" }
append o "* $nclip R inside [llength $boxes] npn13G2 pin-metal boxes shorted (the model's terminals are the PCell pins)\n"
append o "* extracted pins: [join $extpins] -> schematic order\n"
append o ".subckt $cell [join $pins]\n"
append o [join [lmap b $body {join $b}] \n] "\n"
append o "* ---- modelled lines at their drawn strip ends (models/lines.tbl, @MODELS@ library) ----\n"
append o [join $attach \n] "\n"
append o [join [lmap b $line_text {join $b}] \n] "\n"
append o ".ends $cell\n"
set dst [build_dir pex $cell $cell.pex.spice]
write_file $dst $o
write_file [file join $pd summary.txt] "cell $cell R $nr C $nc devices $ndev lines [llength $line_insts] npn_pin_R_shorted $nclip runtime_s $dt\n[string trim [read_file [file join $pd cut.log]]]\n"
puts "PEX OK $cell: $dst ($ndev devices, $nr R, $nc C, [llength $line_insts] lines; [expr {$reuse ? "kpex run reused" : "[format %.0f $dt] s"}])"
