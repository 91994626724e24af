# Lab 1 grader: tclsh labs/01_c2latch/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join $::flowdir margin.tcl]

proc setup_ss {cell pex dir} { measure_setup $cell $pex ss $dir D GATE Q }

set config {
    lab 01 cell inpulse__c2latch_1
    margin_name setup_ss margin_proc setup_ss margin_unit ns margin_band {0.0 0.60}
    kit_ref {sky130_fd_sc_hd__dlxtp_1 12}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__c2latch_1 inpulse__c2latch_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
