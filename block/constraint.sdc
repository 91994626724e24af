# clocks of the inpulse block (ORFS; block/sta.tcl re-times the pulsed clocks per corner)
# clk is the only clock port. The pulse outputs of pgen5_1 (CKT, CK4..CK1) and pgen_1 (CKP) are
# pulsed clocks generated from clk at the pgen's CLK pin: one pulse a period, rising t_r and
# falling t_f after a rising edge of clk (block/pulses.tcl).
source [file join $::env(INPULSE) block pulses.tcl]
create_clock -name clk -period $period [get_ports clk]
foreach {name pin src r f} $pulses {
    create_generated_clock -name $name -source [get_pins $src] -master_clock clk \
        -edges {1 1 3} -edge_shift [list $r $f $r] [get_pins $pin]
}
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
