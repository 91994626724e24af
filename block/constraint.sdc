# clocks and constraints of the inpulse block (ORFS; block/sta.tcl re-times the pulsed clocks per
# corner). The values come from block/spec.tcl; tests/block_spec.tcl checks what OpenSTA applied.
# clk is the only clock port. The pulse outputs of pgen5_1 (CKT, CK4..CK1) and pgen_1 (CKP) are
# pulsed clocks generated from clk at the pgen's CLK pin: one pulse a period, rising t_r and
# falling t_f after a rising edge of clk (block/pulses.tcl).
source [file join $::env(INPULSE) block spec.tcl]
source [file join $::env(INPULSE) block pulses.tcl]
create_clock -name clk -period [dict get $block_spec period] [get_ports clk]
foreach {name pin src r f} $pulses {
    create_generated_clock -name $name -source [get_pins $src] -master_clock clk \
        -edges {1 1 3} -edge_shift [list $r $f $r] [get_pins $pin]
}
set_clock_uncertainty -setup [dict get $block_spec uncertainty_setup] [all_clocks]
set_clock_uncertainty -hold [dict get $block_spec uncertainty_hold] [all_clocks]
set_timing_derate -late [dict get $block_spec derate_late]
set_timing_derate -early [dict get $block_spec derate_early]
set_max_transition [dict get $block_spec max_transition] [current_design]
set_max_capacitance [dict get $block_spec max_capacitance] [current_design]
set_max_fanout [dict get $block_spec max_fanout] [current_design]
set_input_delay [dict get $block_spec input_delay] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [dict get $block_spec output_delay] -clock clk [all_outputs]
set_load [dict get $block_spec output_load] [all_outputs]
