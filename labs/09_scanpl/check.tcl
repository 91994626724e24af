# Lab 9 grader: tclsh labs/09_scanpl/check.tcl [layout.mag]  (the reference when none is given)
source [file join [file dirname [file normalize [info script]]] .. .. flow grade.tcl]
source [file join [file dirname [file normalize [info script]]] margins.tcl]

# minimum pulse width at ss (one ngspice session): the widest of writing 1 and writing 0 through
# the D path (SE = 0) and through the SI path (SE = 1)
proc mpw_ss {cell pex dir} {
    prepare_run_dir $dir
    set lines [run_corner ss $pex $dir mpw]
    check_limits $lines
    set worst 0
    foreach l $lines {
        if {![regexp {write1 (\S+) write0 (\S+)} $l -> w1 w0]} { error "no pulse-width result" }
        set worst [expr {max($worst, $w1, $w0)}]
    }
    return $worst
}

set config {
    lab 09 cell inpulse__sspl_1
    margin_name min_pulse_width_ss margin_proc mpw_ss margin_unit ns margin_band {0.05 0.50}
    kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
}
set mag [lindex $argv 0]
if {$mag eq ""} { set mag [file join $::repo cells inpulse__sspl_1 inpulse__sspl_1.mag] }
set result [grade_lab $config [file normalize $mag]]
print_grade $result
exit [expr {[lindex $result 0] == [lindex $result 1] ? 0 : 1}]
