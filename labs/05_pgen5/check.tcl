# Lab 5 grader: tclsh labs/05_pgen5/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] phases.tcl]

# margin: the smallest gap between neighbouring phases (fall of CKT at 50 % VDD to rise of CK4,
# CK4 to CK3, CK3 to CK2, CK2 to CK1) at ss (100 C, 1.6 V), each output loaded by 20 fF, CLK with
# 0.1 ns ramps (pgen5_gap_ss in phases.tcl). The item scores 0 with the reason when a phase is
# missing, doubled, out of order or narrower than 1.5 x the SSASPL minimum pulse width at ss
# (0.561 ns). Band: at least 0.10 ns (non-overlap with room for skew between the phase lines),
# at most 2.0 ns (a longer gap only stretches the cycle).
set config {
    lab 05 cell inpulse__pgen5_1
    margin_name min_gap_ss margin_proc pgen5_gap_ss margin_unit ns margin_band {0.10 2.0}
    kit_ref {5x(sky130_fd_sc_hd__dlygate4sd3_1+and2b_2)+4xinv_1 87}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__pgen5_1 inpulse__pgen5_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
