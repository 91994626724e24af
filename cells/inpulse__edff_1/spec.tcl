# Lab 8 reference, drive 1: positive-edge D flip-flop with data enable, Q <= DE ? D : Q at the rising CLK edge.
dict set spec cell inpulse__edff_1
dict set spec lab 08
dict set spec inputs {D DE CLK}
dict set spec outputs {Q}
# inputs driven as pulses (1 in a step = one pulse of the corner's width in that step)
dict set spec pulse_inputs {}
# nearest kit cell and its width in sites (hd has edfxtp_1 only, no edfxtp_2)
dict set spec kit_ref {sky130_fd_sc_hd__edfxtp_1 24}
# each step sets some inputs (the rest keep their value); outputs are compared at the step's end.
# D and DE change only while CLK is stable (never in the same step as CLK). The 75 steps give
# every D and DE edge in all four states of the other two inputs, every CLK fall, and every
# CLK rise: capture 0->0, 0->1, 1->0, 1->1 with DE = 1 and hold of 0 and 1 with DE = 0 and
# D equal to and different from Q.
dict set spec vectors {
    {DE 1} {CLK 1} {CLK 0} {D 1} {CLK 1} {D 0} {CLK 0} {DE 0} {CLK 1} {D 1}
    {CLK 0} {D 0} {CLK 1} {DE 1} {CLK 0} {CLK 1} {DE 0} {D 1} {CLK 0} {CLK 1}
    {CLK 0} {DE 1} {CLK 1} {DE 0} {CLK 0} {D 0} {CLK 1} {CLK 0} {DE 1} {D 1}
    {D 0} {CLK 1} {D 1} {CLK 0} {CLK 1} {DE 0} {CLK 0} {D 0} {DE 1} {DE 0}
    {CLK 1} {D 1} {CLK 0} {DE 1} {D 0} {CLK 1} {CLK 0} {D 1} {DE 0} {D 0}
    {D 1} {CLK 1} {D 0} {D 1} {DE 1} {CLK 0} {CLK 1} {CLK 0} {CLK 1} {CLK 0}
    {D 0} {CLK 1} {CLK 0} {CLK 1} {DE 0} {CLK 0} {CLK 1} {CLK 0} {D 1} {DE 1}
    {CLK 1} {DE 0} {CLK 0} {CLK 1} {CLK 0}
}
# damage harness: D and DE swapped; the inner cut removes the met1 (y 2.225) that carries the
# mux output M to the master transmission gate, so the master input floats
dict set spec swap_pair {D DE}
dict set spec inner_cut {{metal1 1.30 2.05 3.50 2.40}}
# Liberty characterization: a flip-flop on CLK with data D, DE tied high (enabled); DE gets its
# own run (flow/char/char.tcl deck_enable): capacitance, and setup/hold with D opposite to Q
dict set spec char {type ff clock CLK data D tie {DE 1} enable DE next {(D&DE)|(IQ&!DE)}}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 4 ss 2 ff 4}
