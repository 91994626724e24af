# ORFS synthesis (sky130hd platform, SWAP_ARITH_OPERATORS=1 as in ORFS's own gcd config, so the
# mapping is abc_new / abc9) of tests/cases/synth/synth_counter.v, a design of ours that uses none
# of our cells, with our Liberty files read beside the kit's sky130_fd_sc_hd tt Liberty. Only
# yosys runs: the ORFS make target is the netlist 1_2_yosys.v.
# usage: tclsh flow/synth_check.tcl pass|caught <result.txt> <lib> ...
#   pass    "synth_orfs ok|FAIL <detail>": ok only if synthesis ends and writes a netlist of
#           synth_counter mapped to kit cells
#   caught  test of the test, with Liberty that yosys turns into abc9 boxes without timing (the
#           tt files of pgen_1, pgen5_1, sub4_1 as committed before their statetable,
#           tests/cases/synth/before/): "synth_orfs_old_caught ok|FAIL <detail>", ok only if
#           synthesis stops with that abc9_box error
# scratch: build/synth/<mode>/ (ORFS WORK_HOME)
set repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $repo flow guard.tcl]
source [file join $repo flow orfs_make.tcl]
set case [file join $repo tests cases synth]
set abc9_error {Module '[^']+' with \(\* abc9_box \*\) has no timing[^\n]*}

proc read_text {path} {
    if {![file exists $path]} { return "" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

proc netlist_path {work} { file join $work results sky130hd synth_counter base 1_2_yosys.v }

# synthesis in a fresh work folder; returns make's exit code
proc orfs_synth {work libs} {
    file delete -force $work
    file mkdir $work
    orfs_make $work [file join $::case config.mk] [file join $work synth.log] NUM_CORES=1 \
        SYNTH_CASE=$::case "SYNTH_LIBS=$libs" [netlist_path $work]
}

# kit cell instances of synth_counter in the netlist, 0 without the module
proc kit_instances {netlist} {
    set t [read_text $netlist]
    if {![regexp {(?:^|\n)module synth_counter\(.*?\nendmodule} $t body]} { return 0 }
    return [regexp -all {\n\s*sky130_fd_sc_hd__\w+ } $body]
}

proc verdict_pass {code netlist n log} {
    if {$code == 0 && $n > 0} { return [list ok "netlist [string map [list $::repo/ {}] $netlist], $n kit cells in synth_counter"] }
    set why [expr {[regexp $::abc9_error $log m] ? $m : [lindex [regexp -all -inline -line {^ERROR.*$} $log] end]}]
    return [list FAIL "make [expr {$code ? "failed" : "ended"}], $n kit cells in a netlist of synth_counter; $why"]
}

proc verdict_caught {code n log} {
    if {[regexp $::abc9_error $log m]} { return [list ok "synthesis stopped: $m"] }
    if {$code == 0} { return [list FAIL "synthesis finished ($n kit cells): the old Liberty was not caught"] }
    return [list FAIL "synthesis failed for another reason: [lindex [regexp -all -inline -line {^ERROR.*$} $log] end]"]
}

proc synth_check {mode libs} {
    set libs [lmap l $libs {file normalize $l}]
    set missing [lmap l $libs {expr {[file exists $l] ? [continue] : $l}}]
    if {[llength $missing]} { return [list FAIL "missing Liberty (a failed replay? see its .log): [string map [list $::repo/ {}] [join $missing {, }]]"] }
    set work [file join $::repo build synth $mode]
    set t0 [clock milliseconds]
    set code [orfs_synth $work [join $libs]]
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set log [read_text [file join $work synth.log]]
    set n [kit_instances [netlist_path $work]]
    lassign [expr {$mode eq "pass" ? [verdict_pass $code [netlist_path $work] $n $log] : [verdict_caught $code $n $log]}] status detail
    return [list $status "$detail ([llength $libs] Liberty files of ours, $secs s)"]
}

if {[llength $argv] < 3 || [lindex $argv 0] ni {pass caught}} {
    puts stderr "usage: tclsh flow/synth_check.tcl pass|caught <result.txt> <lib> ..."
    exit 2
}
lassign $argv mode out
lassign [synth_check $mode [lrange $argv 2 end]] status detail
set name [expr {$mode eq "pass" ? "synth_orfs" : "synth_orfs_old_caught"}]
file mkdir [file dirname $out]
set f [open $out w]; puts $f "$name $status $detail"; close $f
puts "$name $status $detail"
