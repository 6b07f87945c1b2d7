# tests/test_zz_spec.tcl -- (runs last) the spec table: prints the whole table with the brief's figure beside ours
# and requires every measured row to hold, except the rows listed as open work in spec/known_open.txt (each with
# its issue and reason). A new FAIL fails; a listed row that now passes fails too (the list must be kept true).
# PENDING rows (bench not written) do not fail here; make signoff runs the checker with -strict 1 and no list.
proc known_open {view} {
    set rows {}
    foreach line [split [read_file [root spec known_open.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq $view} { lappend rows [lindex $line 1] }
    }
    return [lsort $rows]
}
proc failing_rows {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+)\s.*\sFAIL$} $line -> id]} { lappend rows $id }
    }
    return [lsort $rows]
}
foreach view {sch pex} {
    if {$view eq "pex" && ![llength [glob -nocomplain [build_dir results * * pex_*.res]]]} continue
    test spec-table-$view "every spec row holds ($view view), but for the open rows of spec/known_open.txt" -body {
        lassign [tclsh_run [root flow check.tcl] -view $view -md [build_dir check $view.md]] rc out
        puts $out
        set fail [failing_rows $out]
        set open [known_open $view]
        set new {}; set fixed {}
        foreach r $fail { if {$r ni $open} { lappend new $r } }
        foreach r $open { if {$r ni $fail} { lappend fixed $r } }
        if {[llength $open]} { puts "known open rows ($view): $open (spec/known_open.txt)" }
        list new_failures $new now_passing_remove_from_list $fixed
    } -result {new_failures {} now_passing_remove_from_list {}}
}
