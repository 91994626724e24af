# Lab 4 grader: tclsh labs/04_pgen/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] pulse.tcl]

# margin: CKP pulse width at ss (100 C, 1.6 V) at 50 % of VDD, CKP loaded by 10 fF (four SSASPL
# CKP inputs + wire, see handout), CLK with 0.1 ns ramps (pgen_width_ss in pulse.tcl).
# Band: at least 1.5 x the SSASPL minimum pulse width at ss (1.5 x 0.374 ns = 0.561 ns), at most
# 2.5 ns (a longer pulse only costs hold margin and cycle time).
set config {
    lab 04 cell inpulse__pgen_1
    margin_name pulse_width_ss margin_proc pgen_width_ss margin_unit ns margin_band {0.561 2.5}
    kit_ref {sky130_fd_sc_hd__dlygate4sd3_1+sky130_fd_sc_hd__and2b_2 15}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__pgen_1 inpulse__pgen_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
