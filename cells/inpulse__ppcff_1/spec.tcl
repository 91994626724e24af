# Lab 2 reference: PPCFF master-slave flip-flop (TG + inverter + C2MOS feedback per latch),
# captures D on the rising edge of CLK.
dict set spec cell inpulse__ppcff_1
dict set spec lab 02
dict set spec inputs {D CLK}
dict set spec outputs {Q}
# inputs driven as pulses (1 in a step = one pulse of the corner's width in that step)
dict set spec pulse_inputs {}
# nearest kit cell and its width in sites
dict set spec kit_ref {sky130_fd_sc_hd__dfxtp_1 16}
# each step sets some inputs (the rest keep their value); outputs are compared at the step's end.
# D changes only while CLK is stable; every D/CLK transition occurs with the other input at 0 and 1.
dict set spec vectors {
    {CLK 0 D 0} {CLK 1} {CLK 0} {D 1} {CLK 1} {D 0} {D 1} {CLK 0}
    {D 0} {D 1} {CLK 1} {CLK 0} {D 0} {CLK 1} {D 1} {D 0}
    {CLK 0} {D 1} {CLK 1} {CLK 0} {CLK 1} {D 0} {CLK 0} {CLK 1}
    {CLK 0} {D 1} {D 0} {D 1} {CLK 1} {D 0} {CLK 0} {CLK 1}
    {D 1} {CLK 0} {CLK 1} {CLK 0}
}
# damage harness: the inner node cut removes a piece of the met1 row that carries the master
# latch node X from its strap (c1) to the gate of the master inverter (g4)
dict set spec inner_cut {{metal1 1.30 1.60 1.55 1.84}}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 8 ss 4 ff 8}
