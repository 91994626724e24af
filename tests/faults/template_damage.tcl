# Test of the template band check (flow/template_check.py): on ssaspl_1's GDS, one shape one
# grid step (5 nm) past each band's edge must fail and the same shape exactly at the edge must
# pass; the sub4_1 and sspl_1 layouts as committed before their nmos strip moved inside the band
# (tests/cases/layout_before/) must fail. Needs the checks' GDS (build/inpulse__ssaspl_1/).
# prints one "template_<case> ok|FAIL <detail>" line per case
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
set cell inpulse__ssaspl_1
set gds [file normalize build/$cell/${cell}_taps.cells.gds]

proc run_check {gds cell args} {
    set rc [catch {exec klayout -b -r flow/template_check.py -rd gds=$gds -rd cell=$cell {*}$args 2>@1} out]
    set out [string trim [regsub {\nchild process exited abnormally$} $out ""]]
    return [list $rc [lindex [split $out \n] 0]]
}

foreach rule {nwell hvtp nsdm psdm ndiff pdiff poly} {
    lassign [run_check $gds $cell -rd damage=$rule] rc line
    puts "template_${rule}_past [expr {$rc != 0 ? "ok" : "FAIL"}] a shape 5 nm past the $rule band must fail: $line"
    lassign [run_check $gds $cell -rd damage=$rule:inside] rc line
    puts "template_${rule}_inside [expr {$rc == 0 ? "ok" : "FAIL"}] the same shape at the band's edge must pass: $line"
}
set dir [file normalize build/template_before]
file mkdir $dir
foreach old {inpulse__sub4_1 inpulse__sspl_1} {
    set env(MAG) [file normalize tests/cases/layout_before/$old.mag]
    set env(MAGPATH) [list [file normalize tech] [file normalize tests/cases/layout_before]]
    set env(OUT) $dir/$old.gds
    catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc flow/gds.tcl < /dev/null >& $dir/$old.log}
    lassign [run_check $dir/$old.gds $old] rc line
    puts "template_before_[string map {inpulse__ ""} $old] [expr {$rc != 0 ? "ok" : "FAIL"}] the layout committed before must fail: $line"
}
