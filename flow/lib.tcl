# flow/lib.tcl -- shared procs of the CUSPRX flow: paths, bench headers, results files, spec table.
# Results flow one way: netlist + corner -> ngspice -> results file (key = value) -> checker -> datasheet.

set ::cusprx_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::cusprx_root pdk corners.tcl]

proc root {args} { return [file join $::cusprx_root {*}$args] }
proc build_dir {args} {
    if {[info exists ::env(CUSPRX_BUILD)]} { return [file join $::env(CUSPRX_BUILD) {*}$args] }
    return [root build {*}$args]
}

proc read_file {path} {
    if {![file readable $path]} { error "cannot read $path: file missing" }
    set f [open $path r]; set t [read $f]; close $f; return $t
}
proc write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# ---- benches --------------------------------------------------------------
# A bench is cells/<cell>/bench/<name>.sp; its id is <cell>/<name>.
# Header comments it may carry:   * corners: typ fast slow   * temps: -40 27 125
#                                 * models: nominal|mismatch  * timeout: 300 (s)   * views: sch pex
proc bench_file {id} {
    lassign [split $id /] cell name
    return [root cells $cell bench $name.sp]
}
proc all_benches {} {
    set out {}
    foreach f [lsort [glob -nocomplain [root cells * bench *.sp]]] {
        set name [file rootname [file tail $f]]
        set cell [file tail [file dirname [file dirname $f]]]
        lappend out $cell/$name
    }
    return $out
}
proc bench_header {id} {
    set h [dict create corners [pdk::corners] temps 27 models nominal timeout 300 views sch]
    foreach line [split [read_file [bench_file $id]] \n] {
        if {[regexp {^\*\s*(corners|temps|models|timeout|views|generator)\s*:\s*(.*)$} $line -> k v]} {
            dict set h $k [string trim $v]
        }
    }
    return $h
}

# ---- results files --------------------------------------------------------
# build/results/<cell>/<bench>/<view>_<corner>_T<temp>.res, lines "key = value"
proc result_file {id view corner temp} {
    lassign [split $id /] cell name
    return [build_dir results $cell $name ${view}_${corner}_T${temp}.res]
}
proc read_results {path} {
    set d [dict create]
    set n 0
    foreach line [split [read_file $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*)$} $line -> k v]} {
            error "$path:$n: malformed results line '$line' (want 'key = value')"
        }
        dict set d $k [string trim $v]
    }
    return $d
}
proc is_number {v} { return [expr {[string is double -strict $v] && $v eq $v && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}] }

# ---- spec table -----------------------------------------------------------
# spec/cusprx.spec: one Tcl list per row:
#   id figure unit bench key agg brief ours corners reason
# brief/ours are {op value} with op in <= >= <; agg is "each" (every temp must hold) or
# "spread" (max - min over the bench's temperatures, per corner).
proc parse_spec {path} {
    set rows {}
    set n 0
    set ids {}
    foreach line [split [read_file $path] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[catch {llength $t} len]} { error "$path:$n: malformed spec row (not a Tcl list): $t" }
        if {$len != 10} { error "$path:$n: malformed spec row: $len fields, want 10 (id figure unit bench key agg brief ours corners reason)" }
        lassign $t id figure unit bench key agg brief ours corners reason
        foreach {what lim} [list brief $brief ours $ours] {
            if {$what eq "brief" && $lim eq "- -"} continue
            if {[llength $lim] != 2 || [lindex $lim 0] ni {<= >= <} || ![is_number [lindex $lim 1]]} {
                error "$path:$n: row $id: $what limit '$lim' malformed (want {<=|>=|< number})"
            }
        }
        if {$agg ni {each spread}} { error "$path:$n: row $id: agg '$agg' must be each or spread" }
        if {![regexp {^[a-z0-9_]+/[a-z0-9_]+$} $bench]} { error "$path:$n: row $id: bench '$bench' must be cell/name" }
        if {[llength $corners] == 0} { error "$path:$n: row $id: no corners" }
        if {$id in $ids} { error "$path:$n: row $id defined twice" }
        if {$brief ne $ours && [string trim $reason] eq ""} {
            error "$path:$n: row $id: our limit differs from the brief's without a written reason"
        }
        lappend ids $id
        lappend rows [dict create id $id figure $figure unit $unit bench $bench key $key agg $agg \
                          brief $brief ours $ours corners $corners reason $reason line $n]
    }
    if {[llength $rows] == 0} { error "$path: no spec rows" }
    return $rows
}
proc limit_holds {lim value} {
    lassign $lim op v
    switch -- $op {
        <= { return [expr {$value <= $v}] }
        >= { return [expr {$value >= $v}] }
        <  { return [expr {$value < $v}] }
    }
}
# margin: positive = inside the limit, in the row's unit
proc limit_margin {lim value} {
    lassign $lim op v
    if {$op eq ">="} { return [expr {$value - $v}] }
    return [expr {$v - $value}]
}
# worst value: the one with the least margin
proc worst_of {lim values} {
    set w ""
    foreach x $values {
        if {$w eq "" || [limit_margin $lim $x] < [limit_margin $lim $w]} { set w $x }
    }
    return $w
}
