# tests/test_faults.tcl -- every planted fault of tests/faults/ must be caught by its named check.
foreach recipe [lsort [glob -nocomplain [root tests faults *.tcl]]] {
    set name [file rootname [file tail $recipe]]
    test fault-$name "planted fault $name is caught" -body {
        lassign [tclsh_run [root flow fault.tcl] $name] rc out
        if {$rc} { puts $out }
        set rc
    } -result 0
}
