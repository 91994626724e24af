# clocks of the inpulse block
# clk: the only clock port. The pulse outputs of pgen5_1 (CKT, CK4..CK1) and pgen_1 (CKP) are
# pulsed clocks generated from clk at the pgen's CLK pin: each rises t_r after a rising edge of
# clk and falls t_f after it (one pulse a period). t_r/t_f: the cells' tt_025C_1v80 figures
# (their Verilog specify blocks and Liberty); block/sta.tcl replaces them by the corner's own.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set pulses {
    ckt u_pg5/CKT 0.15 0.70
    ck4 u_pg5/CK4 0.95 1.50
    ck3 u_pg5/CK3 1.75 2.30
    ck2 u_pg5/CK2 2.55 3.10
    ck1 u_pg5/CK1 3.35 3.90
    ckp u_pg/CKP  0.13 0.67
}
foreach {name pin r f} $pulses {
    set src [file dirname $pin]/CLK
    create_generated_clock -name $name -source [get_pins $src] -master_clock clk \
        -edges {1 1 3} -edge_shift [list $r $f $r] [get_pins $pin]
}
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 1.0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
