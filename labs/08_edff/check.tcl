# Lab 8 grader: tclsh labs/08_edff/check.tcl [layout.mag]  (the reference inpulse__edff_1 when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] setup_hold.tcl]

set config {
    lab 08 cell inpulse__edff_1
    margin_name setup_d_ss margin_proc setup_d_ss margin_unit ns margin_band {0.0 0.80}
    kit_ref {sky130_fd_sc_hd__edfxtp_1 24}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__edff_1 inpulse__edff_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
