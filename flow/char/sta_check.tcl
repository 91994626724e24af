# Checks that a produced Liberty is usable: OpenSTA reads it together with the kit's tt
# Liberty and times a tiny netlist (kit buffers around the cell), and yosys reads it.
# usage: tclsh flow/char/sta_check.tcl <file.lib>     exits non-zero on failure
# scratch: build/char/sta/<cell>/
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

proc lib_info {lib} {
    set f [open $lib r]; set text [read $f]; close $f
    if {![regexp {cell \("([^"]+)"\)} $text -> cell]} { error "no cell in $lib" }
    set pins {}
    set clock ""
    set parts [lrange [split [string map [list "\n        pin (\"" \x01] $text] \x01] 1 end]
    foreach part $parts {
        set name [string range $part 0 [expr {[string first \" $part]-1}]]
        regexp {direction : "(\w+)"} $part -> dir
        lappend pins $name $dir
        # the first clock pin (cells with several, inpulse__sub4_1: the pins are sorted, CK1)
        if {[string match {*clock : "true"*} $part] && $clock eq ""} { set clock $name }
    }
    return [list $cell $pins $clock]
}

proc sta_check {lib} {
    set lib [file normalize $lib]
    lassign [lib_info $lib] cell pins clock
    if {$clock eq ""} { error "no clock pin in $lib" }
    set dir [file join $::repo_dir build char sta $cell]
    file mkdir $dir
    # netlist: every input through a kit buffer, every output into a kit buffer
    set ports {}
    set decl ""
    set body ""
    set conn {}
    set i 0
    dict for {p d} $pins {
        set pl [string tolower $p]
        if {$d eq "input"} {
            lappend ports in_$pl
            append decl "  input in_$pl;\n  wire n_$pl;\n"
            append body "  sky130_fd_sc_hd__buf_1 ib[incr i] (.A(in_$pl), .X(n_$pl));\n"
        } else {
            lappend ports out_$pl
            append decl "  output out_$pl;\n  wire n_$pl;\n"
            append body "  sky130_fd_sc_hd__buf_1 ob[incr i] (.A(n_$pl), .X(out_$pl));\n"
        }
        lappend conn ".$p\(n_$pl\)"
    }
    set v "module top ([join $ports {, }]);\n$decl$body  $cell dut ([join $conn {, }]);\nendmodule\n"
    set f [open [file join $dir top.v] w]; puts -nonewline $f $v; close $f
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set ck in_[string tolower $clock]
    set s "read_liberty $kit\nread_liberty $lib\nread_verilog [file join $dir top.v]\nlink_design top\n"
    append s "create_clock -name clk -period 10 \[get_ports $ck\]\n"
    append s "set_input_delay 1 -clock clk \[delete_from_list \[all_inputs\] \[get_ports $ck\]\]\n"
    append s "set_output_delay 1 -clock clk \[all_outputs\]\n"
    append s "set_load 0.005 \[all_outputs\]\nset_input_transition 0.1 \[all_inputs\]\n"
    append s "report_checks -path_delay max -fields {slew cap} -digits 4\n"
    append s "report_checks -path_delay min -digits 4\n"
    append s "report_checks -from \[get_pins dut/$clock\] -digits 4\n"
    append s "report_check_types -max_slew -max_capacitance -violators\n"
    # a generator (no input but its clock: the pulse generators) has no setup/hold of its own:
    # instead every output must be timed from the clock pin (its rising_edge arcs)
    set gen [expr {[dict size [dict filter $pins value input]] == 1}]
    if {$gen} {
        dict for {p d} $pins {
            if {$d ne "input"} { append s "puts \"GEN $p\"\nreport_checks -from \[get_pins dut/$clock\] -through \[get_pins dut/$p\] -digits 4\n" }
        }
    }
    set f [open [file join $dir sta.tcl] w]; puts -nonewline $f $s; close $f
    set rc [catch {exec sta -no_init -exit [file join $dir sta.tcl] 2>@1} out]
    set f [open [file join $dir sta.log] w]; puts -nonewline $f $out; close $f
    set ok 1
    if {$rc} { puts "FAIL sta exited with an error"; set ok 0 }
    # OpenSTA 3.1 numbers its warnings ("Warning 1303: <file> line 193, table row has ...")
    foreach bad {{^Error} {^Warning( \d+)?: .*(lib|liberty)} {unsupported} {not found}} {
        if {[regexp -line -nocase $bad $out line]} { puts "FAIL sta: $line"; set ok 0 }
    }
    # a timed path through the cell's clock pin with a slack
    if {![regexp "dut/$clock" $out] || ![regexp {slack \((MET|VIOLATED)\)} $out]} {
        puts "FAIL sta: no timed path through dut/$clock"; set ok 0
    }
    if {$gen} {
        foreach part [lrange [split [string map [list "\nGEN " \x01] $out] \x01] 1 end] {
            set p [lindex [split $part \n] 0]
            if {![regexp "dut/$clock \\(\\S+\\)" $part] || ![regexp "dut/$p \\(\\S+\\)" $part] || ![regexp {slack \((MET|VIOLATED)\)} $part]} {
                puts "FAIL sta: output $p of the generator is not timed from dut/$clock"; set ok 0
            }
        }
        if {[regexp -all "\nGEN " $out] != [dict size [dict filter $pins value output]]} {
            puts "FAIL sta: not every output of the generator was reported"; set ok 0
        }
    } elseif {![regexp -line {(setup|hold) time|library (setup|hold) time} $out]} {
        puts "FAIL sta: no setup/hold check from the cell's Liberty"; set ok 0
    }
    set rc [catch {exec yosys -q -p "read_liberty -lib $lib" 2>@1} yout]
    if {$rc} { puts "FAIL yosys: [string range $yout 0 500]"; set ok 0 }
    if {$ok} { puts "sta_check $cell: ok (sta and yosys read [file tail $lib])" }
    return $ok
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh flow/char/sta_check.tcl <file.lib>"; exit 2 }
    if {[catch {sta_check [lindex $argv 0]} ok]} { puts "FAIL $ok"; exit 1 }
    exit [expr {$ok ? 0 : 1}]
}
