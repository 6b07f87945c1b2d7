#!/usr/bin/env tclsh
# flow/layout/kpex_setup.tcl -- the R+C extraction tool: klayout-pex (PyPI) in a venv under build/kpex/venv,
# plus one small patch to its bundled IHP SG13G2 LVS deck, applied here and nowhere else.
#
# The patch (why): kpex's 2.5D engine builds its resistance network from the layers its tech info knows. The
# bundled deck connects the npn13G2 emitter pin through EmWind (33/0) to Metal1; EmWind is not in the tech info,
# so RC mode refuses any layout with an npn ("emwind_drw (33/0): the tech info has no layer derived from it").
# The emitter pin region sits under the PCell's Metal1 emitter straps, so connecting the pin straight to Metal1
# gives the same connectivity without EmWind: two lines of bjt_connections.lvs become one. The kit's own
# sign-off LVS (run_lvs.py) is not touched; LVS sign-off never depends on this deck.
source [file join [file dirname [info script]] common.tcl]
set version 0.6.12
set venv [build_dir kpex venv]
set py /root/.pyenv/versions/3.12.1/bin/python
if {[info exists ::env(KPEX_PYTHON)]} { set py $::env(KPEX_PYTHON) }
set stamp [file join $venv .cusprx_patched]
if {[file exists $stamp]} { puts "kpex ready: $venv/bin/kpex (klayout-pex $version, patched)"; exit 0 }
if {![file exists [file join $venv bin kpex]]} {
    file mkdir [file dirname $venv]
    exec $py -m venv $venv 2>@1
    exec [file join $venv bin pip] install -q klayout-pex==$version >@stdout 2>@1
}
set deck [lindex [glob [file join $venv lib python* site-packages klayout_pex pdk ihp-sg13g2 libs.tech kpex rule_decks bjt_connections.lvs]] 0]
set t [read_file $deck]
set old "connect(npn13G2_e_pin, emwind_drw)\nconnect(emwind_drw, metal1_con)\n"
set new "# CUSPRX patch (flow/layout/kpex_setup.tcl): emitter pin straight to Metal1, EmWind is not in kpex's tech info\nconnect(npn13G2_e_pin, metal1_con)\n"
if {[string first $old $t] < 0} { puts stderr "kpex_setup: patch target not found in $deck (kpex version changed?)"; exit 1 }
write_file $deck [string map [list $old $new] $t]
write_file $stamp "patched $deck\n"
puts "kpex ready: $venv/bin/kpex (klayout-pex $version, bjt_connections.lvs patched)"
