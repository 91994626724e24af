# Lab 7 grader: tclsh labs/07_sdff/check.tcl [layout.mag]  (the drive-1 reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] setup_hold.tcl]

# margin: setup time of D to the rising CLK edge at ss (ns), the larger of the D-rise and D-fall
# cases with SE = 0, bisected in one ngspice session (labs/07_sdff/setup_hold.tcl, modes sDr sDf)
proc setup_ss {cell pex dir} { sdsh_setup_d $cell $pex ss [file join $dir setup_ss] }

set config {
    lab 07 cell inpulse__sdff_1
    margin_name setup_ss margin_proc setup_ss margin_unit ns margin_band {0.0 1.00}
    kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__sdff_1 inpulse__sdff_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
