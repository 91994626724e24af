# Lab 6 grader: tclsh labs/06_sub4/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] margins.tcl]

# minimum gap between consecutive phase pulses at ss for which the block still shifts (ns)
proc min_gap_ss {cell pex dir} { measure_min_gap $cell $pex ss $dir }

# Area is compared per bit: 4 bits against 4 x sky130_fd_sc_hd__dfxtp_1 (16 sites each).
set config {
    lab 06 cell inpulse__sub4_1
    margin_name min_phase_gap_ss margin_proc min_gap_ss margin_unit ns margin_band {-0.55 0.10}
    kit_ref {4xsky130_fd_sc_hd__dfxtp_1 64}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__sub4_1 inpulse__sub4_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
