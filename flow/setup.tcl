# flow/setup.tcl -- check (and where allowed, install) what the flow needs; idempotent, quiet when all is there.
# Needs: ngspice, tclsh 8.6, PDK_ROOT with ihp-sg13g2, gnuplot (plots). Debian packages only.
set missing {}
foreach tool {ngspice gnuplot openvaf xschem klayout magic} {
    if {[auto_execok $tool] eq ""} { lappend missing $tool }
}
if {"gnuplot" in $missing && [auto_execok apt-get] ne "" && [catch {exec id -u} uid] == 0 && $uid == 0} {
    puts "setup: installing gnuplot-nox (Debian) for the report plots"
    catch {exec apt-get update -q >@stdout 2>@stderr}
    catch {exec apt-get install -y -q gnuplot-nox >@stdout 2>@stderr}
    auto_reset
    if {[auto_execok gnuplot] ne ""} { set missing [lsearch -all -inline -not $missing gnuplot] }
}
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "setup: PDK_ROOT must point at a folder holding ihp-sg13g2"; exit 1
}
foreach t {ngspice openvaf xschem klayout magic} { if {$t in $missing} { puts stderr "setup: $t not found on PATH (the EDA install provides it)"; exit 1 } }
if {"gnuplot" in $missing} { puts "setup: gnuplot missing: plots are skipped, tables still written" }
