# ORFS's Makefile run with one make job in work (its WORK_HOME) on a design config; returns
# make's exit code. ORFS's Makefile is not safe under make -j: 2_1_floorplan.sdc and 5_1_grt.sdc
# are side products without a rule of their own, so a -j run (the jobserver and -k that
# `make -k -j2 check` exports in MAKEFLAGS) stops with "No rule to make target ...sdc". The parent
# make's variables are therefore removed from the environment of the ORFS make.
source [file join [file dirname [file normalize [info script]]] guard.tcl]
proc orfs_make {work config log args} {
    set saved {}
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES GNUMAKEFLAGS} {
        if {[info exists ::env($v)]} { lappend saved $v $::env($v); unset ::env($v) }
    }
    set code [catch {exec timeout $::hang_guard make -j1 -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        WORK_HOME=$work DESIGN_CONFIG=$config {*}$args > $log 2>@1}]
    foreach {v x} $saved { set ::env($v) $x }
    return $code
}
