# models/wiring.tcl -- own models of the drawn wiring of the RF blocks (issue #7): the short metal pieces and via
# stacks between a kit device's pins and the block's modelled lines, pins and MIM caps. They carry the drawn C and
# R into the schematic so that schematic and layout describe ONE circuit (the extraction sees the same metal).
# Table: models/wiring.tbl, one row per drawn piece:
#   name strip LAYER    w_um l_um gnd           a straight strip of LAYER, w wide, l long (between its two nodes)
#   name stack FROM-TO  w_um l_um gnd ?m_um?    a via stack FROM..TO whose cut field is w (x) by l (y), every metal
#                                               m_um beyond the field (default 0.5: flow/layout/magic_lib.tcl
#                                               via_stack's margin, >= the TopVia1 enclosure)
#   name plate LAYER    w_um l_um gnd           a pad of LAYER, w by l, at one node (a junction, a strap end)
#   gnd: Metal1 (the block's ground plane is under it), sub (a hole in the plane: the substrate is the ground), or
#   "-" (no C: the piece lies on ground or inside a device's own pin metal).
# Physics (every number from models/stack.tcl, i.e. the kit ITF, or cited here):
#   C: the kit's own extraction coefficients for drawn metal (Magic extract tech of the kit,
#     $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, first style: defaultareacap and
#     defaultperimeter of each metal over the substrate, defaultoverlap / defaultsideoverlap of each metal over
#     Metal1; aF/um2 and aF/um -- the same numbers klayout-pex's 2.5D engine uses, so the schematic's wiring C is
#     the extraction's): C = area coefficient of the lowest metal x its area + sum over the piece's metals of
#     their fringe coefficient x the free edge length. A strip's free edges are its two long sides (its ends join
#     other metal); a stack's metals (its cut field grown by the margin) and a plate have all four sides free.
#     Over a plane hole (gnd sub) the coefficients to the substrate, over the plane (gnd Metal1) those to Metal1.
#     (First tried: Sakurai-Tamaru, a thick conductor per stack, as flow/layout/pex_top.tcl: it gave 10.4 fF on
#     lna2's output node against 18.9 fF extracted, because every plate of a stack in a hole has its own fringe.)
#     Neither counts shielding between the stacked plates (the extraction's upper plates came out ~25 % below the
#     unshielded sum) nor coupling between pieces of different nets (say so with any figure).
#   R: strip: skin-effect sheet R at 75 GHz (stack::rs_ac) l / (w + 2 t) (current in one skin depth on the bottom
#     face and both edges; never below the DC value), fitted like the lines so it falls to the DC sheet R at DC; stack: sum over the via levels of RPV / cuts (ITF RPV: Via1..Via4
#     9 ohm, TopVia1 2.2, TopVia2 1.1 ohm per cut), cuts from the squares-grid rules Magic uses to cut the field
#     (kit ihp-sg13g2-cifout.tech: Via1..4 0.19 um squares 0.22 um apart, 0.29 um in fields >= 1.43 um square,
#     border 0.005; TopVia1 0.42 / 0.42, border 0.1; TopVia2 0.9 / 1.06, border 0.5); plate: none (one node).
#   Temperature: every R carries the kit's metal TC1 and a strip's skin branch a fit of R_ac - R_dc at
#     temperature (models/stack.tcl, metal TCR); generated at tnom 27 C.
#   L: strip: microstrip L' of its width over the Metal1 plane (models/microstrip.tcl, Hammerstad-Jensen) times l;
#     stack and plate: none (< 10 um tall or one node: < 5 pH).
#   G: dielectric loss of the C with models/stack.tcl's tan_d.
#   Not modelled: coupling between pieces of different nets, and the kit PCell's own pin metal (its C strip next
#   to its emitter straps): say so with any figure.
# The geometry check (flow/layout/geom_wiring.tcl) holds each drawn piece to its row: strip width and length,
# stack field and cut count per level, plate size, and the ground under each.
namespace eval wiring {
    variable dir [file normalize [file dirname [info script]]]
    variable f_fit 75e9
    # via level above metal n: name, ITF RPV (ohm per cut), squares-grid border, size, separation (um)
    variable vias {
        Metal1    {Via1    9.0 0.005 0.19 0.22}
        Metal2    {Via2    9.0 0.005 0.19 0.22}
        Metal3    {Via3    9.0 0.005 0.19 0.22}
        Metal4    {Via4    9.0 0.005 0.19 0.22}
        Metal5    {TopVia1 2.2 0.1   0.42 0.42}
        TopMetal1 {TopVia2 1.1 0.5   0.9  1.06}
    }
    variable order {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable large_um 1.43       ;# Via1..4 fields at least this wide both ways use the 0.29 um separation
}
if {![namespace exists ::ms]} { source [file join $wiring::dir microstrip.tcl] }

proc wiring::table {} {
    variable dir
    set path [file join $dir wiring.tbl]
    if {![file exists $path]} { return {} }
    set out {}; set n 0
    set f [open $path]; set text [read $f]; close $f
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lassign $t name kind layer w l gnd m
        if {[llength $t] ni {6 7} || $kind ni {strip stack plate} || ![string is double -strict $w] || ![string is double -strict $l]
            || $gnd ni {Metal1 sub -} || ([llength $t] == 7 && ($kind ne "stack" || ![string is double -strict $m]))} {
            error "$path:$n: malformed wiring row '$t' (want: name strip|stack|plate LAYER|FROM-TO w_um l_um Metal1|sub|- ?stack margin_um?)"
        }
        if {[llength $t] == 6 && $kind eq "stack"} { lappend t 0.5 }
        lappend out $t
    }
    return $out
}
proc wiring::row {name} {
    foreach t [table] { if {[lindex $t 0] eq $name} { return $t } }
    error "wiring piece '$name' not in models/wiring.tbl"
}
proc wiring::names {} { return [lmap t [table] {lindex $t 0}] }
# via levels of a stack FROM-TO: list of the metals whose via-above is cut
proc wiring::levels {spec} {
    variable order
    lassign [split $spec -] from to
    set a [lsearch -exact $order $from]; set b [lsearch -exact $order $to]
    if {$a < 0 || $b < 0 || $b <= $a} { error "wiring: bad stack '$spec' (FROM-TO, e.g. Metal2-TopMetal2)" }
    return [lrange $order $a [expr {$b - 1}]]
}
# cuts of one level in a w x l field (um), squares-grid estimate
proc wiring::cuts {metal w l} {
    variable vias; variable large_um
    lassign [dict get $vias $metal] - - border size sep
    if {[string match Metal* $metal] && $metal ne "Metal5" && $w >= $large_um && $l >= $large_um} { set sep 0.29 }
    set n1 [expr {max(1, int(floor(($w - 2*$border + $sep) / ($size + $sep) + 1e-9)))}]
    set n2 [expr {max(1, int(floor(($l - 2*$border + $sep) / ($size + $sep) + 1e-9)))}]
    return [expr {$n1 * $n2}]
}
# the kit's extraction coefficients (aF/um2, aF/um): dict layer -> {areacap perimeter overlap_m1 sideoverlap_m1},
# read once from the kit's Magic extract tech (first style)
proc wiring::kit_caps {} {
    variable kitcaps
    if {[info exists kitcaps]} { return $kitcaps }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
    if {![file readable $path]} { error "wiring: kit extract tech $path not readable (PDK_ROOT)" }
    set f [open $path]; set text [read $f]; close $f
    set names {Metal1 metal1 Metal2 metal2 Metal3 metal3 Metal4 metal4 Metal5 metal5 TopMetal1 metal6 TopMetal2 metal7}
    set kitcaps [dict create]
    foreach {L m} $names {
        set n [string range $m 5 end]
        set v {}
        foreach pat [list [format {defaultareacap\s+allm%s\s+%s\s+(\S+)} $n $m] [format {defaultperimeter\s+allm%s\s+%s\s+(\S+)} $n $m] \
                          [format {defaultoverlap\s+allm%s\s+%s\s+allm1\s+metal1\s+(\S+)} $n $m] \
                          [format {defaultsideoverlap\s+allm%s\s+%s\s+allm1\s+metal1\s+(\S+)} $n $m]] {
            if {[regexp -line $pat $text -> x]} { lappend v $x } else { lappend v "" }
        }
        dict set kitcaps $L $v
    }
    return $kitcaps
}
# C (F) of a piece: lowest metal `base` (area A_um2) over gnd, metals `layers` each with free edges E_um
proc wiring::c_kit {base layers gnd A_um2 E_um} {
    set k [kit_caps]
    lassign [dict get $k $base] ac pc oc so
    set a [expr {$gnd eq "sub" ? $ac : $oc}]
    if {$a eq ""} { error "wiring: no area coefficient of $base over $gnd in the kit extract tech" }
    set c [expr {$a * $A_um2}]
    foreach L $layers {
        lassign [dict get $k $L] ac pc oc so
        set e [expr {$gnd eq "sub" ? $pc : $so}]
        if {$e eq ""} { error "wiring: no fringe coefficient of $L over $gnd in the kit extract tech" }
        set c [expr {$c + $e * $E_um}]
    }
    return [expr {$c * 1e-18}]
}
# microstrip L (H per metre) of a strip of layer over the Metal1 plane (Hammerstad-Jensen, models/microstrip.tcl)
proc wiring::l_per_m {layer w_um} {
    set h [stack::h_um $layer Metal1]
    set u [expr {[ms::w_eff_um $w_um $h [stack::thickness_um $layer]] / $h}]
    set ee [ms::eps_eff $u $stack::er_ox]
    return [expr {[ms::_z01 $u] / sqrt($ee) * sqrt($ee) / $stack::c0}]
}
# electrical values of a row: dict R_dc R_ac L C G (ohm, H, F, S) and cuts (per level, stacks)
proc wiring::params {row} {
    variable f_fit; variable vias
    lassign $row name kind layer w l gnd m
    set om [expr {2.0 * 3.14159265358979 * $f_fit}]
    set p [dict create R_dc 0.0 R_ac 0.0 L 0.0 C 0.0 G 0.0 cuts {}]
    set C 0.0
    if {$gnd ne "-"} {
        switch -- $kind {
            strip { set C [c_kit $layer [list $layer] $gnd [expr {$w * $l}] [expr {2.0 * $l}]] }
            plate { set C [c_kit $layer [list $layer] $gnd [expr {$w * $l}] [expr {2.0 * ($w + $l)}]] }
            stack {
                lassign [split $layer -] from to
                set W [expr {$w + 2.0 * $m}]; set L [expr {$l + 2.0 * $m}]
                variable order
                set mets [lrange $order [lsearch -exact $order $from] [lsearch -exact $order $to]]
                set C [c_kit $from $mets $gnd [expr {$W * $L}] [expr {2.0 * ($W + $L)}]]
            }
        }
        dict set p C $C
        dict set p G [expr {$om * $C * $stack::tan_d}]
    }
    switch -- $kind {
        strip {
            dict set p L [expr {[l_per_m $layer $w] * $l * 1e-6}]
            dict set p R_dc [expr {[stack::rsheet $layer] * $l / $w}]
            # at 75 GHz the current of a narrow thick strip over a plane runs in one skin depth along its bottom
            # face and both edges: effective width w + 2 t (a wide strip, w >> t, tends to the lines' Rs / w)
            set t [stack::thickness_um $layer]
            dict set p R_ac [expr {max([stack::rs_ac $layer $f_fit] * $l / ($w + 2.0 * $t), [dict get $p R_dc])}]
        }
        stack {
            set r 0.0; set cuts {}
            foreach mt [levels $layer] {
                set n [cuts $mt $w $l]
                lappend cuts [lindex [dict get $vias $mt] 0] $n
                set r [expr {$r + [lindex [dict get $vias $mt] 1] / double($n)}]
            }
            dict set p R_dc $r
            dict set p R_ac $r
            dict set p cuts $cuts
        }
    }
    return $p
}
# .subckt <name> a gnd for a plate (its C and G); .subckt <name> a b gnd otherwise: pi section (C/2 and G/2 at each end), series R_dc + (Rx || Lx) + L where the strip's skin
# effect is fitted as in models/microstrip.tcl (R = R_ac at 75 GHz, R_dc at DC)
proc wiring::subckt {row} {
    variable f_fit
    lassign $row name kind layer w l gnd
    set p [params $row]
    set om [expr {2.0 * 3.14159265358979 * $f_fit}]
    set s "* $name: drawn $kind $layer w=${w}um l=${l}um over $gnd (models/wiring.tbl, generated by models/wiring.tcl)\n"
    append s [format "* R_dc=%.4g R_ac(75 GHz)=%.4g ohm L=%.4g pH C=%.4g fF%s\n" [dict get $p R_dc] [dict get $p R_ac] \
        [expr {[dict get $p L]*1e12}] [expr {[dict get $p C]*1e15}] [expr {[llength [dict get $p cuts]] ? " cuts [dict get $p cuts]" : ""}]]
    if {$kind eq "plate"} {
        append s ".subckt $name a gnd\n"
        append s [format "Ca a gnd %.6g\nGa a gnd a gnd %.6g\n.ends $name\n" [dict get $p C] [dict get $p G]]
        return $s
    }
    append s ".subckt $name a b gnd\n"
    set rdc [expr {max([dict get $p R_dc], 1e-3)}]
    set tcdc [stack::tc_dc]   ;# metal and via R: the kit's parasitic-R TC1 (models/stack.tcl)
    set x 3.0
    set dr [expr {[dict get $p R_ac] - [dict get $p R_dc]}]
    if {$dr > 1e-6} {
        set Rx [expr {$dr * (1.0 + $x*$x) / ($x*$x)}]
        set Lx [expr {$x * $Rx / $om}]
        set Ls [expr {max([dict get $p L] - $Rx * $x / (1.0 + $x*$x) / $om, 0.0)}]
        set tcx [stack::tc_fit {set q [params $row]; expr {[dict get $q R_ac] - [dict get $q R_dc]}}]
        append s [format "R1 a r %.6g %s\nRX r x %.6g %s\nLX r x %.6g %s\n" $rdc $tcdc $Rx $tcx $Lx $tcx]
        if {$Ls > 0} { append s [format "L1 x b %.6g\n" $Ls] } else { append s "RL x b 1e-6\n" }
    } elseif {[dict get $p L] > 0} {
        append s [format "R1 a r %.6g %s\nL1 r b %.6g\n" $rdc $tcdc [dict get $p L]]
    } else {
        append s [format "R1 a b %.6g %s\n" $rdc $tcdc]
    }
    if {[dict get $p C] > 0} {
        set ch [expr {[dict get $p C] / 2}]; set gh [expr {[dict get $p G] / 2}]
        append s [format "Ca a gnd %.6g\nCb b gnd %.6g\nGa a gnd a gnd %.6g\nGb b gnd b gnd %.6g\n" $ch $ch $gh $gh]
    }
    append s ".ends $name\n"
    return $s
}
proc wiring::library_text {} {
    set s ""
    foreach t [table] { append s [subckt $t] }
    return $s
}
