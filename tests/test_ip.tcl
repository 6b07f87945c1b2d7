# tests/test_ip.tcl -- IP release views (issue #8): Verilog-A models (OpenVAF, loaded in ngspice, checked against
# the transistor level), xschem symbols (netlisted in batch mode, pins against the netlists and the LVS netlist),
# LEF abstracts (size and pins against the GDS), Touchstone files, and the generated datasheet.
# Parts that need another block's output (a GDS, an LVS run, a front-end Touchstone file) are checked when it
# exists and say so in the log when it does not; the Verilog-A and sensor-symbol tests always run.
source [root flow ip va.tcl]
source [root flow ip pins.tcl]
source [root flow ip symbol.tcl]
source [root flow ip lef.tcl]
source [root flow ip touchstone.tcl]

# ---------------------------------------------------------------- Verilog-A
test ip-va-compile {OpenVAF compiles every ip/va/*.va from scratch into build/ip/*.osdi} -body {
    foreach o [glob -nocomplain [build_dir ip *.osdi]] { file delete $o }
    set out [ipva::compile]
    list [llength $out] [llength [glob -nocomplain [root ip va *.va]]] [expr {[llength [glob -nocomplain [build_dir ip *.osdi]]] == [llength $out]}]
} -result {2 2 1}

test ip-va-no-osdi-committed {no compiled model is kept in the source tree} -body {
    set tracked [exec git -C [root] ls-files]
    set found [lsearch -all -inline $tracked *.osdi]
    foreach f [glob -nocomplain [root ip *.osdi] [root ip va *.osdi]] { lappend found $f }
    set found
} -result {}

# The tolerance (ipva::sensor_tol_c, 0.25 C = a quarter of the brief's 1 C trimmed-error budget) holds at every
# corner over the 13 temperatures of sensor/temp; the model parameters come from that bench's results files.
test ip-va-sensor-vs-transistor {sensor VA model within tolerance of the transistor sensor, -40..125 C, typ/fast/slow} -body {
    set bad {}
    foreach c [pdk::corners] {
        set e [dict get [ipva::sensor_check $c] err_max_c]
        if {$e > $ipva::sensor_tol_c} { lappend bad "$c: [format %.3f $e] C" }
    }
    set bad
} -result {}

test ip-va-sensor-check-has-teeth {a 5 % slope mis-trim of the model is caught by the same check} -body {
    set e [dict get [ipva::sensor_check typ {trim_gain 1.05}] err_max_c]
    expr {$e > $ipva::sensor_tol_c}
} -result 1

test ip-va-sensor-card-from-results {the model card is the results file's numbers (v27, slope), not typed ones} -body {
    set card [ipva::sensor_card typ]
    list [within [dict get $card v27] [expr {[res sensor/temp typ v27_mv] / 1e3}] 1e-12] \
         [within [dict get $card slope] [expr {[res sensor/temp typ slope_mv_c] / 1e3}] 1e-12]
} -result {1 1}

test ip-va-ctrl-truth-table {control VA model: v1/v2 decode and LNA enable over every input and rail state} -body {
    ipva::ctrl_va_check
} -result {}

test ip-va-ctrl-vs-switch {the decode matches the transistor switch at 75 GHz in all four v1/v2 states, every corner} -body {
    set bad {}
    foreach c [pdk::corners] { lappend bad {*}[ipva::ctrl_swt_check [ipva::ctrl_swt_table $c]] }
    set bad
} -result {}

# ---------------------------------------------------------------- xschem symbols
test ip-symbol-up-to-date {the committed symbols and test schematic are what the netlists give (regenerated)} -body {
    set tmp [build_dir ip symcheck]
    file delete -force $tmp
    ipsym::write_all $tmp
    set bad {}
    foreach f [glob -directory $tmp *] {
        set committed [root ip symbols [file tail $f]]
        if {![file exists $committed]} { lappend bad "[file tail $f] not in ip/symbols" ; continue }
        if {[read_file $f] ne [read_file $committed]} { lappend bad "[file tail $f] differs: run make symbol" }
    }
    set bad
} -result {}

test ip-symbol-sensor-always {the sensor symbol exists (the sensor netlist is done)} -body {
    file exists [root ip symbols cusprx_sensor.sym]
} -result 1

test ip-symbol-netlist-pins {xschem batch netlisting of the test schematic gives each cell's .subckt pins in order} -body {
    set nl [ipsym::xschem_netlist [root ip symbols cusprx_test.sch]]
    set bad {}
    set k 0
    foreach c [ippins::ip_cells] {
        lassign $c ip sub netlist
        set want {}
        foreach p [ippins::subckt_pins $netlist $sub] { lappend want [ipsym::net_prefix $ip]$p }
        lappend want $sub
        if {![dict exists $nl x$k]} { lappend bad "$ip: instance x$k missing" } elseif {[dict get $nl x$k] ne $want} {
            lappend bad "$ip: xschem '[dict get $nl x$k]' vs netlist '$want'"
        }
        incr k
    }
    set bad
} -result {}

# LVS netlist pins (lines reduced to shorts merge pins: "a,b" in the reference, "a|b" when extracted)
proc lvs_pin_names {path cell} {
    set t [string map {"\n+" " "} [read_file $path]]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $t -> rest]} { return {} }
    set out {}
    foreach w [regexp -all -inline {\S+} $rest] { if {![string match *=* $w]} { lappend out {*}[split $w ,|] } }
    return [lsort $out]
}

test ip-symbol-vs-lvs {symbol pins = LVS netlist pins (reference and extracted) for each cell LVS has run on} -body {
    set bad {}; set n 0
    foreach c [ippins::ip_cells] {
        lassign $c ip sub netlist
        set ref [build_dir layout $sub lvs $sub.ref.cdl]
        set ext [build_dir layout $sub lvs ${sub}_extracted.cir]
        if {![file exists $ref]} {
            # a cell with a layout source must have been through LVS by now (run.tcl orders the layout tests first)
            if {[file exists [root cells $sub $sub.mag.tcl]]} { lappend bad "$ip: no LVS run ($ref absent): run make lvs first" }
            continue
        }
        set pins [lsort [ippins::subckt_pins $netlist $sub]]
        if {[lvs_pin_names $ref $sub] ne $pins} { lappend bad "$ip: [file tail $ref] pins [lvs_pin_names $ref $sub] vs symbol $pins" }
        # the extracted netlist also carries internal net labels (extraction probes) as pins: every symbol pin
        # must be among them
        if {[file exists $ext]} {
            foreach p $pins { if {$p ni [lvs_pin_names $ext $sub]} { lappend bad "$ip: symbol pin $p not in [file tail $ext]" } }
        }
        incr n
    }
    set bad
} -result {}

test ip-pins-described {every pin of each IP cell has a direction and description in ip/pins.tbl} -body {
    set bad {}
    foreach c [ippins::ip_cells] {
        lassign $c ip sub netlist
        set tbl [ippins::table $sub]
        foreach p [ippins::subckt_pins $netlist $sub] {
            if {![dict exists $tbl $p]} { lappend bad "$sub.$p" } elseif {[lindex [dict get $tbl $p] 0] ni {in out inout supply ground}} { lappend bad "$sub.$p: direction" }
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- LEF
test ip-lef-vs-gds {LEF of every laid-out cell: SIZE = GDS boundary, PIN names = netlist pins, each labelled in the GDS, OBS present} -body {
    set bad {}; set n 0
    foreach cell $iplef::default_cells {
        if {![file exists [iplef::gds $cell]]} { puts "  ($cell: no GDS [iplef::gds $cell] yet: LEF not checked)"; continue }
        set lef [iplef::parse [iplef::write $cell]]
        set g [iplef::gds_facts $cell]
        lassign [dict get $g box] x0 y0 x1 y1
        lassign [dict get $lef size] w h
        if {abs($w - ($x1 - $x0)) > 0.001 || abs($h - ($y1 - $y0)) > 0.001} { lappend bad "$cell: SIZE $w x $h vs GDS [expr {$x1-$x0}] x [expr {$y1-$y0}]" }
        set lp [lsort [dict keys [dict get $lef pins]]]
        set gp [lsort -unique [dict keys [dict get $g labels]]]
        set np [lsort [ippins::subckt_pins [root cells $cell $cell.spice] $cell]]
        # every port is labelled in the GDS; further GDS labels are internal net labels (extraction probes)
        foreach p $np { if {$p ni $gp} { lappend bad "$cell: netlist pin $p has no GDS label" } }
        if {$lp ne $np} { lappend bad "$cell: LEF pins $lp vs netlist pins $np" }
        dict for {p d} [dict get $lef pins] {
            if {![llength [dict get $d layers]]} { lappend bad "$cell: pin $p has no shape" }
        }
        if {![llength [dict get $lef obs]]} { lappend bad "$cell: no OBS" }
        incr n
    }
    if {$n == 0} { puts "  (no cell laid out yet: LEF not checked)" }
    set bad
} -result {}

# ---------------------------------------------------------------- Touchstone
test ip-touchstone-switch {make touchstone collects the switch .s3p (3 corners, both states), parsed, consistent with swt/sp} -body {
    set ::ipts::benches {swt/sp}
    set files [ipts::collect 0 [pdk::corners] 27]
    set bad $::ipts::problems
    set f [build_dir touchstone swt_sp_rx_sch_typ_T27.s3p]
    if {![file exists $f]} { lappend bad "missing $f" } else {
        set ts [ipts::parse $f]
        set i [ipts::nearest $ts 75e9]
        if {abs([lindex [dict get $ts freqs] $i] - 75e9) > 1e6} { lappend bad "no 75 GHz point" } else {
            # IL from the file = the bench's il_db (same simulation): 0.01 dB covers the printed digits
            set il [expr {-[lindex [ipts::sdb $ts 3 1] $i]}]
            if {![within $il [res swt/sp typ il_db] 0.01]} { lappend bad "IL from s3p $il vs il_db [res swt/sp typ il_db]" }
        }
    }
    # 3 corners x 2 states of the schematic view (post-layout files, when extraction ran, come on top)
    list [llength [lsearch -all -inline $files *_sch_*]] $bad
} -result {6 {}}

# ---------------------------------------------------------------- datasheet
# The committed ip/datasheet.md must be what the results give. The quick tier runs no post-layout check: when
# build/check/pex.dict is absent the post-layout column is masked on both sides (and the log says so).
proc mask_postlayout {text} {
    set out {}
    foreach line [split $text \n] {
        set c [split $line |]
        if {[llength $c] == 13 && [string trim [lindex $c 1]] ne "figure"} { lset c 9 " (masked) " }
        lappend out [join $c |]
    }
    return [join $out \n]
}
test ip-datasheet-regenerates {ip/datasheet.md = a fresh generation from the results (make datasheet)} -body {
    catch {exec [info nameofexecutable] [root flow check.tcl] -quiet 1}
    set tmp [build_dir ip datasheet_check datasheet.md]
    lassign [tclsh_run [root flow datasheet.tcl] -out $tmp -plots 0] rc out
    if {$rc} { return "generator failed: $out" }
    set committed [root ip datasheet.md]
    if {![file exists $committed]} { return "ip/datasheet.md missing: run make datasheet" }
    set a [read_file $committed]; set b [read_file $tmp]
    if {![file exists [build_dir check pex.dict]]} {
        puts "  (no post-layout check in this build: post-layout column not compared)"
        set a [mask_postlayout $a]; set b [mask_postlayout $b]
    }
    if {$a eq $b} { return same }
    foreach la [split $a \n] lb [split $b \n] { if {$la ne $lb} { return "differs (run make datasheet):\n committed: $la\n results:   $lb" } }
} -result same

test ip-datasheet-every-row {the generated datasheet has one line per spec row with its brief and our limit} -body {
    set t [read_file [build_dir ip datasheet_check datasheet.md]]
    set bad {}
    foreach r [parse_spec [root spec cusprx.spec]] {
        if {![string match "*| [dict get $r figure] | [dict get $r unit] |*" $t]} { lappend bad [dict get $r id] }
    }
    set bad
} -result {}
