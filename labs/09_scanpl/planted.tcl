# Planted fault for lab 9: the scan pulsed latch with its D and SI labels swapped must fail the
# grader's LVS and function items (the function vectors capture D and SI at different values).
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
proc no_margin {args} { error "not measured for the planted fault" }
set config {
    lab 09p cell inpulse__sspl_1
    margin_name min_pulse_width_ss margin_proc no_margin margin_unit ns margin_band {0.05 0.50}
    kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
}
set bad [planted_swap_copy inpulse__sspl_1]
planted_run d_si_swapped $config $bad {lvs function_tt function_ss}
