# pdk/corners.tcl -- how the IHP SG13G2 kit is loaded, one model load per process corner.
# Source: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/corner{HBT,RES,CAP,MOSlv}.lib section names.
# typ  = hbt_typ + res_typ + cap_typ + mos_tt + dio_tt
# fast = hbt_bcs + res_bcs + cap_bcs + mos_ff + dio_ff   (best-case speed: lower R, lower C, higher beta/fT)
# slow = hbt_wcs + res_wcs + cap_wcs + mos_ss + dio_ss   (worst-case speed)
# cornerDIO.lib brings diodes.lib (isolbox: the triple-well P-well/NBL/substrate junctions of an isolated NMOS).
# The "mismatch" model set adds the *_mismatch sections (agauss per instance) for Monte Carlo; cornerDIO.lib has
# no mismatch section, so the diodes stay nominal there (dio_nomm below).

namespace eval pdk {
    variable corner_sections {
        typ  {hbt_typ res_typ cap_typ mos_tt dio_tt}
        fast {hbt_bcs res_bcs cap_bcs mos_ff dio_ff}
        slow {hbt_wcs res_wcs cap_wcs mos_ss dio_ss}
    }
    variable lib_files {cornerHBT.lib cornerRES.lib cornerCAP.lib cornerMOSlv.lib cornerDIO.lib}
    variable no_mismatch {cornerDIO.lib}
}

proc pdk::root {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: export PDK_ROOT (e.g. /opt/pdk)" }
    set d [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $d]} { error "kit not found: $d (PDK_ROOT=$::env(PDK_ROOT))" }
    return $d
}

proc pdk::model_dir {} { return [file join [pdk::root] libs.tech ngspice models] }
proc pdk::spiceinit {} { return [file join [pdk::root] libs.tech ngspice .spiceinit] }
proc pdk::corners {} { variable corner_sections; return [dict keys $corner_sections] }

# .lib lines for one corner; models = nominal | mismatch
proc pdk::lib_lines {corner {models nominal}} {
    variable corner_sections
    variable lib_files
    variable no_mismatch
    if {![dict exists $corner_sections $corner]} {
        error "unknown corner '$corner' (known: [dict keys $corner_sections])"
    }
    set out {}
    foreach f $lib_files sec [dict get $corner_sections $corner] {
        set path [file join [pdk::model_dir] $f]
        if {![file readable $path]} { error "model file missing: $path" }
        if {$models eq "mismatch" && $f ni $no_mismatch} { append sec _mismatch }
        lappend out ".lib $path $sec"
    }
    return [join $out \n]
}
