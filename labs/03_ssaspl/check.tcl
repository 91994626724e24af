# Lab 3 grader: tclsh labs/03_ssaspl/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] margins.tcl]

# minimum pulse width at ss: the wider of the two write directions (one ngspice session)
proc mpw_ss {cell pex dir} {
    prepare_run_dir $dir
    set res [run_corner ss $pex $dir 0 0 1 0.5]
    if {![regexp {write1 (\S+) write0 (\S+)} [lindex $res 0] -> w1 w0]} { error "no pulse-width result" }
    # a result at the top of the search range means the latch never flipped
    if {max($w1,$w0) >= 1.19} { error "the latch does not flip with pulses up to 1.2 ns" }
    return [expr {max($w1, $w0)}]
}

set config {
    lab 03 cell inpulse__ssaspl_1
    margin_name min_pulse_width_ss margin_proc mpw_ss margin_unit ns margin_band {0.05 0.45}
    kit_ref {sky130_fd_sc_hd__dlxtp_1 12}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__ssaspl_1 inpulse__ssaspl_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
