# Our cells against their nearest sky130_fd_sc_hd cell, as a block's timer sees them: OpenSTA
# reads a Liberty file and times one cell at one operating point (clock-to-Q, setup/hold of D,
# internal energy per clock cycle, leakage); each of our cells and its kit cell are timed alike
# at the same corner. With -calib, the kit cells that flow/char has characterized itself
# (build/kit_char/<kit>.tt_025C_1v80.lib, `make kit_char`) are timed with that file and with
# the kit's, which measures how far our characterization method lies from the kit's.
# usage: tclsh flow/kit_compare.tcl [-calib] [out.md]      scratch: build/kit_compare/
source [file join [file dirname [file normalize [info script]]] guard.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] arrange.tcl]
set ::repo [file dirname [file dirname [file normalize [info script]]]]

# the operating point (ns, pF) and the activity behind the energy figure
set ::op {slew 0.1 load 0.005 period 10.0 activity 0.5}
set ::corners {tt_025C_1v80 ss_100C_1v60}
set ::calib_cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1}

proc kit_lib {corner} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib
}

# roles of one cell's pins: dict clock data tie{pin value} inputs outputs
proc our_roles {cell} {
    set spec [load_spec $cell]
    set ch [spec_get $spec char {}]
    set type [expr {[dict exists $ch type] ? [dict get $ch type] : ("GATE" in [dict get $spec inputs] ? "latch" : "ff")}]
    set clock [expr {[dict exists $ch clock] ? [dict get $ch clock] : [dict get {latch GATE ff CLK plat CKP} $type]}]
    dict create clock $clock data D tie [spec_get $ch tie {}] inputs [dict get $spec inputs] outputs [dict get $spec outputs]
}
# the kit cell in the part of ours: its clock, and our scan/enable ties under its pin names
proc kit_roles {kit {ours {}}} {
    set latch [string match *__dl* $kit]
    set inputs [expr {$latch ? {D GATE} : {D CLK}}]
    set tie {}
    if {$ours ne ""} {
        dict for {p v} [dict get $ours tie] { dict set tie [dict get {SI SCD SE SCE DE DE} $p] $v }
        foreach p [dict get $ours inputs] {
            if {[dict exists {SI SCD SE SCE DE DE} $p]} { lappend inputs [dict get {SI SCD SE SCE DE DE} $p] }
        }
    }
    dict create clock [expr {$latch ? "GATE" : "CLK"}] data D tie $tie inputs $inputs outputs Q
}

# netlist: the cell with every free pin on a port of its own name, tied pins on constants
proc netlist {master roles} {
    set ports {}; set decl ""; set conn {}
    dict with roles {}
    foreach p [concat $inputs $outputs] {
        if {[dict exists $tie $p]} { lappend conn ".$p\(1'b[dict get $tie $p]\)"; continue }
        lappend ports $p; lappend conn ".$p\($p\)"
        append decl "  [expr {$p in $outputs ? "output" : "input"}] $p;\n"
    }
    return "module dut ([join $ports {, }]);\n$decl  $master u ([join $conn {, }]);\nendmodule\n"
}

proc sta_script {libs verilog roles} {
    dict with ::op {}
    dict with roles {}
    set s ""
    foreach l $libs { append s "read_liberty $l\n" }
    append s "read_verilog $verilog\nlink_design dut\n"
    append s "create_clock -name clk -period $period \[get_ports $clock\]\n"
    append s "set_clock_transition $slew \[get_clocks clk\]\n"
    append s "set_input_transition $slew \[all_inputs\]\nset_load $load \[all_outputs\]\n"
    append s "set_input_delay 1 -clock clk \[delete_from_list \[all_inputs\] \[get_ports $clock\]\]\n"
    append s "set_power_activity -input -activity $activity\n"
    append s "puts \"== delay\"\nreport_dcalc -from \[get_pins u/$clock\] -to \[get_pins u/Q\] -digits 4\n"
    append s "puts \"== check\"\nreport_dcalc -from \[get_pins u/$clock\] -to \[get_pins u/$data\] -digits 4\n"
    append s "report_dcalc -min -from \[get_pins u/$clock\] -to \[get_pins u/$data\] -digits 4\n"
    append s "puts \"== power\"\nreport_power -instances \[get_cells u\] -digits 6\n"
    return $s
}

# the arcs report_dcalc printed in one section of the log, as {from-edge to-pin to-edge type value}
# (blocks are separated by dotted lines; Tcl regexps take the greediness of their first quantifier,
# so each block is read on its own)
proc dcalc_arcs {text} {
    set arcs {}
    set type ""
    foreach block [split [string map {............................................. \x01} $text] \x01] {
        regexp {Arc type: ([^\n]+)} $block -> type
        if {[regexp {\n\S+ ([\^v]) -> (\S+) ([\^v])\n} $block -> e0 pin e1] &&
            [regexp {(?:Delay|Check) = ([-0-9.]+)} $block -> v]} {
            lappend arcs [list $e0 $pin $e1 $type $v]
        }
    }
    return $arcs
}

proc section {out from to} {
    set i [string first "== $from\n" $out]
    return [string range $out $i [string first "== $to" $out $i]]
}

# dict: rise fall (clock edge to Q) su_r su_f ho_r ho_f (data edge) energy (pJ/cycle) leak (nW)
proc parse_sta {out} {
    set r [dict create]
    foreach arc [dcalc_arcs [section $out delay check]] {
        lassign $arc - pin e1 type v
        if {$pin eq "Q"} { dict set r [expr {$e1 eq "^" ? "rise" : "fall"}] $v }
    }
    foreach arc [dcalc_arcs [section $out check power]] {
        lassign $arc - pin e1 type v
        if {$type in {setup hold}} { dict set r [dict get {setup su hold ho} $type]_[expr {$e1 eq "^" ? "r" : "f"}] $v }
    }
    if {![regexp -line {^\s*(\S+)\s+\S+\s+(\S+)\s+\S+ u$} $out -> int leak]} { error "no power line for the cell" }
    dict set r energy [expr {$int * [dict get $::op period] * 1e-9 * 1e12}]
    dict set r leak [expr {$leak * 1e9}]
    foreach k {rise fall su_r su_f ho_r ho_f} { if {![dict exists $r $k]} { error "no $k arc reported" } }
    return $r
}

# times one cell (master, roles) with the given Liberty files; dir holds the scratch files
proc cell_timing {libs master roles dir} {
    file mkdir $dir
    set v [file join $dir dut.v]
    set f [open $v w]; puts -nonewline $f [netlist $master $roles]; close $f
    set f [open [file join $dir sta.tcl] w]; puts -nonewline $f [sta_script $libs $v $roles]; close $f
    if {[catch {exec timeout $::hang_guard sta -no_init -exit [file join $dir sta.tcl] 2>@1} out]} { error "sta on $master in $dir: $out" }
    set f [open [file join $dir sta.log] w]; puts -nonewline $f $out; close $f
    if {[catch {parse_sta $out} r]} { error "$master in $dir: $r" }
    return $r
}

proc fmt {v {scale 1}} { format %.3f [expr {$v*$scale}] }
proc worst {r a b} { expr {max([dict get $r $a], [dict get $r $b])} }

# one table row "ours / kit" (or "flow/char / kit") for each figure
proc row {label sites a b} {
    set row "| $label | $sites"
    foreach k {rise fall} { append row " | [fmt [dict get $a $k]] / [fmt [dict get $b $k]]" }
    foreach k {su ho} {
        append row " | [fmt [dict get $a ${k}_r]], [fmt [dict get $a ${k}_f]] / [fmt [dict get $b ${k}_r]], [fmt [dict get $b ${k}_f]]"
    }
    append row " | [fmt [dict get $a energy] 1000] / [fmt [dict get $b energy] 1000] | [fmt [dict get $a leak]] / [fmt [dict get $b leak]] |\n"
}
set ::header "| clk-to-Q rise | clk-to-Q fall | setup D r/f | hold D r/f | energy/cycle (fJ) | leakage (nW) |\n"

# counts, per figure, the pairs in which ours is better (smaller)
proc tally {var mine sites a b} {
    upvar $var w
    if {![info exists w]} { set w [dict create area 0 clk-to-Q 0 setup 0 energy 0 leakage 0] }
    if {$mine < $sites} { dict incr w area }
    if {[worst $a rise fall] < [worst $b rise fall]} { dict incr w clk-to-Q }
    if {[worst $a su_r su_f] < [worst $b su_r su_f]} { dict incr w setup }
    if {[dict get $a energy] < [dict get $b energy]} { dict incr w energy }
    if {[dict get $a leak] < [dict get $b leak]} { dict incr w leakage }
}

proc pairs_section {corner} {
    set md "\n## $corner\n\n| cell | kit cell | sites ours / kit $::header|---|---|---|---|---|---|---|---|---|\n"
    set n 0
    foreach cell [lsort [glob -nocomplain -tails -directory [file join $::repo cells] *]] {
        lassign [spec_get [load_spec $cell] kit_ref {}] kit sites
        if {![regexp {^sky130_fd_sc_hd__\w+$} $kit]} continue
        set dir [file join $::repo build kit_compare $corner $cell]
        set roles [our_roles $cell]
        set a [cell_timing [list [file join $::repo lib liberty ${cell}__$corner.lib]] $cell $roles $dir/ours]
        set b [cell_timing [list [kit_lib $corner]] $kit [kit_roles $kit $roles] $dir/kit]
        set mine [expr {round([mag_width [file join $::repo cells $cell $cell.mag]] / 92.0)}]
        append md [row "$cell | [string map {sky130_fd_sc_hd__ {}} $kit]" "$mine / $sites" $a $b]
        tally wins $mine $sites $a $b
        incr n
    }
    append md "\nOurs better: [join [lmap {k v} $wins {string cat "$k $v"}] {, }] (of $n pairs; delay and\n"
    append md "setup compared on the worse of the two edges).\n"
}

proc calib_section {} {
    set corner tt_025C_1v80
    set md "\n## Method: the kit's own cells through flow/char ($corner)\n\n"
    append md "The kit cells below were extracted from the kit's .mag by flow/extract.tcl and characterized by\n"
    append md "flow/char exactly as our cells are (`make kit_char`; nothing of them is committed); each figure is\n"
    append md "flow/char / kit Liberty, at the same point. The difference is the method's offset.\n\n"
    append md "| kit cell | sites $::header|---|---|---|---|---|---|---|---|\n"
    foreach kit $::calib_cells {
        set mine [file join $::repo build kit_char $kit.$corner.lib]
        if {![file exists $mine]} { error "$mine missing: run make kit_char first" }
        set dir [file join $::repo build kit_compare calib $kit]
        set a [cell_timing [list $mine] $kit [kit_roles $kit] $dir/flow]
        set b [cell_timing [list [kit_lib $corner]] $kit [kit_roles $kit] $dir/kit]
        append md [row [string map {sky130_fd_sc_hd__ {}} $kit] - $a $b]
    }
    return $md
}

proc report {out calib} {
    dict with ::op {}
    set md "# Our cells against the kit's, as OpenSTA sees both Liberty files\n\n"
    append md "Generated by `tclsh flow/kit_compare.tcl[expr {$calib ? " -calib" : ""}]` (OpenSTA 3.1.0). Each cell is timed alone with one Liberty\n"
    append md "file at a time (ours: lib/liberty, from our ngspice runs on the Magic R+C extraction; kit:\n"
    append md "sky130_fd_sc_hd) at one point: clock and data slew $slew ns, load [expr {$load*1000}] fF on Q. Energy: OpenSTA's\n"
    append md "internal power of the cell with the clock at $period ns and data activity $activity, times the period.\n"
    append md "Times in ns; setup/hold of D (the pin's own edge, r/f) to the capturing clock edge (latches and\n"
    append md "pulsed latches: the closing, falling edge). Scan and enable pins are tied as in our\n"
    append md "characterization (SE = SCE = 0, DE = 1). The pulsed latches (ssaspl_1, sspl_1) are clocked by a\n"
    append md "pulse from pgen_1, shared by many latches and not counted here, and their outputs are rated to\n"
    append md "5 fF: compare them with the latch and scan flop they replace, not as equals. Each figure is ours / kit.\n"
    foreach corner $::corners { append md [pairs_section $corner] }
    if {$calib} { append md [calib_section] }
    append md "\nLeakage at the hot corner is not comparable with the kit's Liberty: ours is the supply power at\n"
    append md "rest in ngspice with the kit's device models and gmin 1e-15 (at tt it reads the kit's own cells\n"
    append md "within a factor of 1.6 of the kit's Liberty, see the method rows), and those models' off-currents\n"
    append md "rise about 9 times from tt 25 C to ss 100 C for an nfet_01v8 and fall for a pfet_01v8_hvt (gate-\n"
    append md "induced drain leakage, lower at 1.6 V), where the kit's ss_100C Liberty states about 1700 times its\n"
    append md "tt leakage. At ss compare ours with the kit cells measured by the same method in docs/leakage.md,\n"
    append md "not with the kit's Liberty (docs/unmet.md).\n"
    set f [open $out w]; puts -nonewline $f $md; close $f
}

if {[info script] eq $argv0} {
    cd $::repo
    set calib [expr {[lindex $argv 0] eq "-calib"}]
    if {$calib} { set argv [lrange $argv 1 end] }
    report [expr {[llength $argv] ? [lindex $argv 0] : "docs/kit_compare.md"}] $calib
}
