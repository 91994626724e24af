# Grader robustness: each bad input gives a clear message and a zero for the item, never a crash,
# and nothing is written outside the grader's own folder under build/grades/.
# usage: tclsh tests/cases/robust.tcl CASE ; prints "robust CASE ok|FAIL detail"
set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
cd $repo
source [file join $repo flow grade.tcl]
set lab01 {
    lab 01 cell inpulse__c2latch_1
    margin_name setup_ss margin_proc no_margin margin_unit ns margin_band {0 1}
    kit_ref {sky130_fd_sc_hd__dlxtp_1 12}
}
proc no_margin {args} { error "not measured in this case" }

# grade one input; the result must be a grade, with the named item zero and a message matching re
proc expect_zero {mag item re} {
    if {[catch {grade_lab $::lab01 $mag} result]} { return [list FAIL "grader raised: $result"] }
    lassign $result total max items
    foreach {n p mx msg} $items {
        if {$n eq $item} {
            if {$p == 0 && [regexp $re $msg]} { return [list ok "$item 0/$mx: $msg"] }
            return [list FAIL "$item $p/$mx: $msg"]
        }
    }
    return [list FAIL "no item $item"]
}

# a copy of the reference whose labels carry Tcl brackets, $ and ; (must never be evaluated)
proc hostile_labels_case {} {
    set dir [file join $::repo build robust]
    file mkdir $dir
    set f [open cells/inpulse__c2latch_1/inpulse__c2latch_1.mag r]; set t [read $f]; close $f
    set evil {[exec touch build/robust/PWNED]$env(HOME);x}
    set t [regsub -line {^(flabel locali .*) D$} $t "\\1 $evil"]
    append t ""
    set f [open [file join $dir hostile.mag] w]; puts -nonewline $f $t; close $f
    return [file join $dir hostile.mag]
}

set case [lindex $argv 0]
switch $case {
    missing      { set r [expect_zero tests/cases/robust/no_such_file.mag lvs {file not found}] }
    empty        { set r [expect_zero tests/cases/robust/empty.mag lvs {empty}] }
    garbled      { set r [expect_zero tests/cases/robust/garbled.mag drc_magic_taps {garbled|not a Magic}] }
    wrongtop     { set r [expect_zero tests/cases/robust/hierarchical.mag lvs {flat cell}] }
    labels {
        file delete build/robust/PWNED
        set r [expect_zero [hostile_labels_case] lvs {do not match}]
        if {[file exists build/robust/PWNED]} { set r [list FAIL "a label was evaluated"] }
    }
    nonconverge {
        set r [check_function inpulse__c2latch_1 tt tests/cases/robust/singular.spice build/robust/func]
        set r [expr {[lindex $r 0] eq "FAIL" && [regexp {ngspice} [lindex $r 1]]
                     ? [list ok [lindex $r 1]] : [list FAIL "expected a clear ngspice failure, got: $r"]}]
    }
    default { set r [list FAIL "unknown case $case"] }
}
puts "robust $case [lindex $r 0] [lindex $r 1]"
