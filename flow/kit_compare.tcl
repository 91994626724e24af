# Our cells against their nearest sky130_fd_sc_hd cell, as a block's timer sees them: OpenSTA
# reads our Liberty and the kit's at the same corner, times both cells side by side at one
# operating point and reports clock-to-Q, setup/hold of D, internal energy per clock cycle and
# leakage. Writes docs/kit_compare.md.
# usage: tclsh flow/kit_compare.tcl [out.md]      scratch: build/kit_compare/
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] arrange.tcl]
set ::repo [file dirname [file dirname [file normalize [info script]]]]

# the operating point (ns, pF) and the activity behind the energy figure
set ::op {slew 0.1 load 0.005 period 10.0 activity 0.5}
set ::corners {tt_025C_1v80 ss_100C_1v60}
# kit pin that plays the part of each of our pins (the rest keep their name)
set ::kit_pin {SI SCD SE SCE}
proc kit_name {pin kit} {
    if {$pin in {CLK GATE CKP}} { return [expr {[string match *__dl* $kit] ? "GATE" : "CLK"}] }
    expr {[dict exists $::kit_pin $pin] ? [dict get $::kit_pin $pin] : $pin}
}

proc kit_lib {corner} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib
}

# {clock data tied-pins{pin value} inputs outputs} of one of our cells, from its spec
proc cell_roles {cell} {
    set spec [load_spec $cell]
    set ch [spec_get $spec char {}]
    set type [expr {[dict exists $ch type] ? [dict get $ch type] : ("GATE" in [dict get $spec inputs] ? "latch" : "ff")}]
    set clock [expr {[dict exists $ch clock] ? [dict get $ch clock] : [dict get {latch GATE ff CLK plat CKP} $type]}]
    set tie [expr {[dict exists $ch tie] ? [dict get $ch tie] : {}}]
    return [list $clock D $tie [dict get $spec inputs] [dict get $spec outputs]]
}

# one instance line: every pin on a port <prefix>_<pin>, tied pins on constants
proc instance {master name prefix pins tie outputs} {
    set conn {}
    foreach p [concat $pins $outputs] {
        if {[dict exists $tie $p]} { lappend conn ".$p\(1'b[dict get $tie $p]\)" } else { lappend conn ".$p\(${prefix}_$p\)" }
    }
    return "  $master $name ([join $conn {, }]);\n"
}

proc pair_netlist {cell kit dir} {
    lassign [cell_roles $cell] clock data tie inputs outputs
    set kpins [lmap p $inputs {kit_name $p $kit}]
    set ktie [dict create]
    dict for {p v} $tie { dict set ktie [kit_name $p $kit] $v }
    # the kit cell has no QB, and no DB (our ssaspl's complementary input is driven as a port)
    set kin [lsearch -all -inline -not $kpins DB]
    set ports {}; set decl ""
    foreach {pre ins outs t} [list o $inputs $outputs $tie k $kin Q $ktie] {
        foreach p $ins { if {![dict exists $t $p]} { lappend ports ${pre}_$p; append decl "  input ${pre}_$p;\n" } }
        foreach p $outs { lappend ports ${pre}_$p; append decl "  output ${pre}_$p;\n" }
    }
    set v "module pair ([join $ports {, }]);\n$decl"
    append v [instance $cell u_ours o [lsearch -all -inline -not $inputs {}] $tie $outputs]
    append v [instance $kit u_kit k $kin $ktie Q]
    append v "endmodule\n"
    set f [open [file join $dir pair.v] w]; puts -nonewline $f $v; close $f
    return [list $clock [kit_name $clock $kit] $data]
}

proc sta_script {cell kit corner dir clocks} {
    lassign $clocks ck kck data
    dict with ::op {}
    set s "read_liberty [kit_lib $corner]\nread_liberty [file join $::repo lib liberty ${cell}__$corner.lib]\n"
    append s "read_verilog [file join $dir pair.v]\nlink_design pair\n"
    append s "create_clock -name clk -period $period \[get_ports {o_$ck k_$kck}\]\n"
    append s "set_clock_transition $slew \[get_clocks clk\]\n"
    append s "set_input_transition $slew \[all_inputs\]\nset_load $load \[all_outputs\]\n"
    append s "set_input_delay 1 -clock clk \[delete_from_list \[all_inputs\] \[get_ports {o_$ck k_$kck}\]\]\n"
    append s "set_power_activity -input -activity $activity\n"
    foreach {who c} [list ours $ck kit $kck] {
        append s "puts \"== $who delay\"\nreport_dcalc -from \[get_pins u_$who/$c\] -to \[get_pins u_$who/Q\] -digits 4\n"
        append s "puts \"== $who check\"\nreport_dcalc -from \[get_pins u_$who/$c\] -to \[get_pins u_$who/$data\] -digits 4\n"
        append s "report_dcalc -min -from \[get_pins u_$who/$c\] -to \[get_pins u_$who/$data\] -digits 4\n"
    }
    append s "puts \"== power\"\nreport_power -instances \[get_cells {u_ours u_kit}\] -digits 6\n"
    return $s
}

# dict: rise fall (clock edge to Q) su_r su_f ho_r ho_f (data edge) energy (pJ/cycle) leak (nW)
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
    set j [string first "== $to" $out $i]
    return [string range $out $i $j]
}

# dict: rise fall (clock edge to Q) su_r su_f ho_r ho_f (data edge) energy (pJ/cycle) leak (nW)
proc parse_sta {out} {
    set r [dict create]
    foreach {who next} {ours "kit delay" kit power} {
        foreach arc [dcalc_arcs [section $out "$who delay" "$who check"]] {
            lassign $arc - pin e1 type v
            if {$pin eq "Q"} { dict set r $who [expr {$e1 eq "^" ? "rise" : "fall"}] $v }
        }
        foreach arc [dcalc_arcs [section $out "$who check" $next]] {
            lassign $arc - pin e1 type v
            if {$type in {setup hold}} { dict set r $who [dict get {setup su hold ho} $type]_[expr {$e1 eq "^" ? "r" : "f"}] $v }
        }
        if {[regexp -line "^\\s*(\\S+)\\s+\\S+\\s+(\\S+)\\s+\\S+ u_$who\$" $out -> int leak]} {
            dict set r $who energy [expr {$int * [dict get $::op period] * 1e-9 * 1e12}]
            dict set r $who leak [expr {$leak * 1e9}]
        }
    }
    return $r
}

proc compare_pair {cell kit corner} {
    set dir [file join $::repo build kit_compare $cell $corner]
    file mkdir $dir
    set clocks [pair_netlist $cell $kit $dir]
    set f [open [file join $dir sta.tcl] w]; puts -nonewline $f [sta_script $cell $kit $corner $dir $clocks]; close $f
    if {[catch {exec timeout 120 sta -no_init -exit [file join $dir sta.tcl] 2>@1} out]} { error "sta on $cell/$kit $corner: $out" }
    set f [open [file join $dir sta.log] w]; puts -nonewline $f $out; close $f
    return [parse_sta $out]
}

# counts, per figure, the pairs in which ours is better (smaller)
proc tally {var mine sites r} {
    upvar $var w
    if {![info exists w]} { set w [dict create area 0 clk-to-Q 0 setup 0 energy 0 leakage 0 pairs 0] }
    dict incr w pairs
    set worse {{d k} {expr {max([dict get $d $k rise], [dict get $d $k fall])}}}
    set su {{d k} {expr {max([dict get $d $k su_r], [dict get $d $k su_f])}}}
    if {$mine < $sites} { dict incr w area }
    if {[apply $worse $r ours] < [apply $worse $r kit]} { dict incr w clk-to-Q }
    if {[apply $su $r ours] < [apply $su $r kit]} { dict incr w setup }
    if {[dict get $r ours energy] < [dict get $r kit energy]} { dict incr w energy }
    if {[dict get $r ours leak] < [dict get $r kit leak]} { dict incr w leakage }
}

proc fmt {v {scale 1}} { expr {$v eq "" ? "-" : [format %.3f [expr {$v*$scale}]]} }

proc report {out} {
    dict with ::op {}
    set md "# Our cells against the kit's, as OpenSTA sees both Liberty files\n\n"
    append md "Generated by `tclsh flow/kit_compare.tcl` (OpenSTA 3.1.0). Each pair is read at the same corner\n"
    append md "(ours: lib/liberty, from our ngspice runs on the Magic R+C extraction; kit: sky130_fd_sc_hd\n"
    append md "Liberty) and timed at one point: clock and data slew $slew ns, load [expr {$load*1000}] fF on Q. Energy: OpenSTA's\n"
    append md "internal power of the cell with the clock at $period ns and data activity $activity, times the period.\n"
    append md "Times in ns; setup/hold of D (the pin's own edge, r/f) to the capturing clock edge (latches and\n"
    append md "pulsed latches: the closing, falling edge). The pulsed latches (ssaspl_1, sspl_1) are clocked by a\n"
    append md "pulse from pgen_1, shared by many latches and not counted here; compare them with the latch\n"
    append md "and scan flop they replace, not as equals.\n"
    foreach corner $::corners {
        append md "\n## $corner\n\n| cell | kit cell | sites ours/kit | clk-to-Q rise | clk-to-Q fall | setup D r/f | hold D r/f | energy/cycle (fJ) | leakage (nW) |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach cell [lsort [glob -nocomplain -tails -directory [file join $::repo cells] *]] {
            lassign [spec_get [load_spec $cell] kit_ref {}] kit sites
            if {![regexp {^sky130_fd_sc_hd__\w+$} $kit]} continue
            set r [compare_pair $cell $kit $corner]
            set mine [expr {round([mag_width [file join $::repo cells $cell $cell.mag]] / 92.0)}]
            set row "| $cell | [string map {sky130_fd_sc_hd__ {}} $kit] | $mine / $sites"
            foreach k {rise fall} { append row " | [fmt [dict get $r ours $k]] / [fmt [dict get $r kit $k]]" }
            foreach k {su ho} {
                append row " | [fmt [dict get $r ours ${k}_r]], [fmt [dict get $r ours ${k}_f]] / [fmt [dict get $r kit ${k}_r]], [fmt [dict get $r kit ${k}_f]]"
            }
            append row " | [fmt [dict get $r ours energy] 1000] / [fmt [dict get $r kit energy] 1000]"
            append row " | [fmt [dict get $r ours leak]] / [fmt [dict get $r kit leak]] |\n"
            append md $row
            tally wins $mine $sites $r
        }
        set n [dict get $wins pairs]
        append md "\nOurs better: [join [lmap {k v} [dict remove $wins pairs] {string cat "$k $v"}] {, }] (of $n pairs;\n"
        append md "delay and setup compared on the worse of the two edges).\n"
        unset wins
    }
    append md "\nEach figure is ours / kit. What this does not show: the kit's Liberty comes from another\n"
    append md "characterizer and extraction, so a difference of a few percent is method, not design. Leakage:\n"
    append md "ours is the supply current at rest in ngspice with the kit's device models, whose off-currents\n"
    append md "hardly rise from tt 25 C to ss 100 C (an nfet_01v8 W 0.65 um: 1.9 pA and 4.4 pA); the kit's ss_100C\n"
    append md "Liberty states about 1000 times its tt leakage, which those models do not reproduce.\n"
    set f [open $out w]; puts -nonewline $f $md; close $f
}

if {[info script] eq $argv0} {
    cd $::repo
    report [expr {[llength $argv] ? [lindex $argv 0] : "docs/kit_compare.md"}]
}
