# Speed of the characterization flow: one ngspice session per cell and corner against one
# ngspice process per simulated point.
# usage: tclsh flow/char/bench.tcl <cell> [corner] [samples]
#   1. runs char.tcl for the cell and corner (one session), wall time T_session, and counts
#      the transient runs it made (N, from the "No. of Data Rows" line ngspice prints per run);
#   2. runs `samples` (default 3) single-point decks, each in its own ngspice process
#      (load the models, one transient of one table point), mean wall time t_point;
#   3. estimates the per-point flow as N * t_point and prints the ratio N*t_point/T_session.
# Run pinned to one core (taskset -c 0) for numbers comparable with docs/char_speed.md.
# scratch: build/char/bench/<cell>/
source [file join [file dirname [file normalize [info script]]] char.tcl]

proc bench {cell {corner tt_025C_1v80} {samples 3}} {
    set dir [file join $::repo_dir build char bench $cell]
    file mkdir $dir
    set t0 [clock milliseconds]
    characterize $cell $corner [file join $dir $cell.$corner.lib]
    set tsess [expr {([clock milliseconds]-$t0)/1000.0}]
    set f [open [file join $::repo_dir build char $cell $corner char.log] r]
    set n [regexp -all {No. of Data Rows} [read $f]]
    close $f
    set spec [read_spec $cell]
    set c [char_settings $spec $corner]
    set pex [pex_file $cell]
    set ports [subckt_ports $pex $cell]
    # sample points spread over the table (slew index, load index)
    set pts {{2 2} {0 4} {4 0} {1 3} {3 1}}
    set tot 0.0
    for {set i 0} {$i < $samples} {incr i} {
        lassign [lindex $pts [expr {$i % [llength $pts]}]] a b
        set c1 $c
        dict set c1 slew_index [list [lindex [dict get $c slew_index] $a]]
        dict set c1 load_index [list [lindex [dict get $c load_index] $b]]
        set d [file join $dir p$i]
        file mkdir $d
        write_deck $cell $corner $c1 $ports $pex [file join $d p.sp] {tables}
        set t1 [clock milliseconds]
        run_ngspice $d p.sp p.log
        set dt [expr {([clock milliseconds]-$t1)/1000.0}]
        collect [file join $d p.log]
        set tot [expr {$tot + $dt}]
    }
    set tp [expr {$tot/$samples}]
    set est [expr {$n*$tp}]
    puts [format "bench %s %s: session %.1f s for %d transient runs; one process per point %.2f s each (mean of %d) -> %.0f s estimated; ratio %.1f" \
              $cell $corner $tsess $n $tp $samples $est [expr {$est/$tsess}]]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 1} { puts stderr "usage: tclsh flow/char/bench.tcl <cell> [corner] [samples]"; exit 2 }
    bench {*}$argv
}
