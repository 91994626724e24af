# Lab 2 grader: tclsh labs/02_ppcff/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] setup_hold.tcl]

# margin: setup time of D to the rising CLK edge at ss (ns), the larger of the D-rise and D-fall
# cases, bisected in one ngspice session (labs/02_ppcff/setup_hold.tcl, modes sr and sf); the
# grader bisects 10 steps over the 2 ns window (2 ps), the report script its default 14
set sh::iters 10
proc setup_ss {cell pex dir} {
    set r [sh_measure $cell $pex ss [file join $dir setup_ss] {sr sf}]
    return [expr {max([lindex [dict get $r sr] 1], [lindex [dict get $r sf] 1]) * 1e9}]
}

set config {
    lab 02 cell inpulse__ppcff_1
    margin_name setup_ss margin_proc setup_ss margin_unit ns margin_band {0.0 0.40}
    kit_ref {sky130_fd_sc_hd__dfxtp_1 16}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__ppcff_1 inpulse__ppcff_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
