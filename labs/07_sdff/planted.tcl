# Planted fault for lab 7: the drive-1 mux-scan flop with its D and SI labels swapped must fail the
# grader's LVS and function items (the vectors capture with SE = 0 and 1 while D and SI differ).
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
proc no_margin {args} { error "not measured for the planted fault" }
set config {
    lab 07p cell inpulse__sdff_1
    margin_name setup_ss margin_proc no_margin margin_unit ns margin_band {0.0 1.00}
    kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
}
set bad [planted_swap_copy inpulse__sdff_1]
planted_run d_si_swapped $config $bad {lvs function_tt function_ss}
