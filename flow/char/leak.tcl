# The leakage part of a cell's characterization alone: the deck char.tcl (or pulse_char.tcl)
# writes with only its leakage part, one ngspice session, every state printed with its value and
# checks (settled, outputs at their levels), then the mean. For docs/leakage.md and by hand.
#
# usage: tclsh flow/char/leak.tcl <cell> <corner> [gmin]
#   reads the extracted netlist as char.tcl does (env CHAR_PEX), writes build/char/<cell>/<corner>/
#   leak.sp (env CHAR_WORK overrides the folder); gmin (S) replaces charlib's leak_gmin, to show
#   what it does (the settling and level checks still apply)
source [file join [file dirname [file normalize [info script]]] char.tcl]
source [file join $::char_dir pulse_char.tcl]

# the cell's leakage model and deck writer, by its char type
proc leak_model_of {c} {
    switch -- [dict get $c type] {
        pulse { return [pulse_leak_model $c] }
        sub { return [sub_leak_model $c] }
        default { return [leak_model $c] }
    }
}

proc leak_only {cell corner} {
    set spec [read_spec $cell]
    set c [char_settings $spec $corner]
    lassign [corner_of $c $corner] sec temp vdd K
    set pex [pex_file $cell]
    if {![file exists $pex]} { error "no extracted netlist $pex" }
    set ports [subckt_ports $pex $cell]
    set dir [expr {[info exists ::env(CHAR_WORK)] ? [file join $::env(CHAR_WORK) $corner] : [file join $::repo_dir build char $cell $corner]}]
    file mkdir $dir
    if {[dict get $c type] in {pulse sub}} {
        pc_write_deck $cell $corner $c $spec $ports $pex [file join $dir leak.sp] {leakage}
    } else {
        write_deck $cell $corner $c $ports $pex [file join $dir leak.sp] {leakage}
    }
    set t0 [clock milliseconds]
    run_ngspice $dir leak.sp leak.log
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    set vals [leak_values [leak_model_of $c] [collect [file join $dir leak.log]] $vdd]
    foreach wv $vals { puts "leak $cell $corner [lindex $wv 1] nW when [lindex $wv 0]" }
    set mean [expr {[tcl::mathop::+ {*}[lmap wv $vals {lindex $wv 1}]]/[llength $vals]}]
    puts "leak $cell $corner mean [format %.6g $mean] nW over [llength $vals] states, gmin $::leak_gmin, session [format %.1f $secs] s"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh flow/char/leak.tcl <cell> <corner> \[gmin\]"
        exit 2
    }
    if {[llength $argv] == 3} { set ::leak_gmin [lindex $argv 2] }
    leak_only [lindex $argv 0] [lindex $argv 1]
}
