# Planted fault for lab 3: the SSASPL whose shared pull-down (foot) node is cut must fail the
# grader's LVS and function items.
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
source [file join [file dirname [file normalize [info script]]] margins.tcl]
proc no_margin {args} { error "not measured for the planted fault" }
set config {
    lab 03p cell inpulse__ssaspl_1
    margin_name min_pulse_width_ss margin_proc no_margin margin_unit ns margin_band {0.05 0.45}
    kit_ref {sky130_fd_sc_hd__dlxtp_1 12}
}
set bad [damaged_copy [file join $::repo cells inpulse__ssaspl_1 inpulse__ssaspl_1.mag] planted_footcut [inner_cut_ops [load_spec inpulse__ssaspl_1]]]
planted_run foot_node_cut $config $bad {lvs function_tt function_ss}
