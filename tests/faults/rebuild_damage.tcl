# Test of the rebuild check (flow/rebuild.tcl): a copy of c2latch_1's place.tcl that sources
# flow/draw.tcl by its absolute path must rebuild the committed .mag (the copy itself changes
# nothing), and the same copy with one rectangle moved by one grid step (5 nm) must not.
# prints "rebuild_copy ok|FAIL" and "rebuild_damage_caught ok|FAIL"
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
set cell inpulse__c2latch_1
set dir [file normalize build/rebuild_damage]
file mkdir $dir
set f [open cells/$cell/place.tcl r]; set text [read $f]; close $f
set text [string map [list {source [file join [file dirname [info script]] .. .. flow draw.tcl]} "source [file join $repo flow draw.tcl]"] $text]

# the first `r <layer> x0 y0 x1 y1` line with its y1 one grid step higher
proc widen_first_rect {text} {
    if {![regexp -indices -line {^r (\S+) (\S+) (\S+) (\S+) (\S+)} $text -> - - - - x1]} { error "no rectangle line" }
    lassign $x1 a b
    return [list [string replace $text $a $b [format %.3f [expr {[string range $text $a $b] + 0.005}]]] [string range $text $a $b]]
}

proc run_rebuild {script} {
    set rc [catch {exec tclsh flow/rebuild.tcl $::cell $script 2>@1} out]
    return [list $rc [lindex [split [string trim [regsub {\nchild process exited abnormally$} $out ""]] \n] end]]
}

set f [open $dir/place_copy.tcl w]; puts -nonewline $f $text; close $f
lassign [run_rebuild $dir/place_copy.tcl] rc line
puts "rebuild_copy [expr {$rc == 0 ? "ok" : "FAIL"}] the unchanged copy: $line"
lassign [widen_first_rect $text] damaged x1
set f [open $dir/place_damaged.tcl w]; puts -nonewline $f $damaged; close $f
lassign [run_rebuild $dir/place_damaged.tcl] rc line
puts "rebuild_damage_caught [expr {$rc != 0 ? "ok" : "FAIL"}] one rectangle 5 nm taller (y1 $x1): $line"
