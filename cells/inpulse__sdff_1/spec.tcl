# Lab 7 cell, drive 1: mux-scan D flip-flop, Q <= SE ? SI : D at the rising edge of CLK.
dict set spec cell inpulse__sdff_1
dict set spec lab 07
dict set spec inputs {D SI SE CLK}
dict set spec outputs {Q}
# inputs driven as pulses (1 in a step = one pulse of the corner's width in that step)
dict set spec pulse_inputs {}
# nearest kit cell and its width in sites
dict set spec kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
# each step sets some inputs (the rest keep their value); outputs are compared at the step's end.
# D, SI and SE change only while CLK is stable (high or low); every edge of every input occurs,
# and captures with SE = 0 and SE = 1 see D and SI at different values (so a D/SI swap shows).
dict set spec vectors {
    {CLK 0 D 0 SI 1 SE 0} {CLK 1} {CLK 0} {D 1} {CLK 1} {SE 1} {CLK 0} {SI 0}
    {CLK 1} {D 0} {D 1} {CLK 0} {SE 0} {CLK 1} {SI 1} {SI 0}
    {CLK 0} {D 0} {SE 1} {CLK 1} {CLK 0} {SI 1} {CLK 1} {SE 0}
    {CLK 0} {D 1} {D 0} {CLK 1} {D 1} {CLK 0} {SI 0} {CLK 1}
    {SE 1} {CLK 0} {CLK 1} {CLK 0} {SE 0} {SI 1} {CLK 1} {D 0}
    {CLK 0} {SE 1} {D 1} {CLK 1} {CLK 0} {SI 0} {CLK 1} {CLK 0}
}
# Liberty characterization (flow/char): the D path with the scan inputs held (SE = 0, SI = 0);
# (the lab margins across five corners: labs/07_sdff/setup_hold.tcl, docs/sdff_setup_hold.md)
# side: SI and SE get their own runs (capacitance, setup/hold): SI as the data with SE = 1, SE as
# the data with D = 0 and SI = 1 (SE = 1 selects a 1)
dict set spec char {type ff clock CLK data D tie {SE 0 SI 0} side {SI {SE 1 D 0} SE {D 0 SI 1}} next {(D&!SE)|(SI&SE)}}
# damage harness: the planted lab fault swaps the D and SI labels; the inner cut removes a piece of
# the li row that carries X from the master to the master inverter's gate (between the chains)
dict set spec swap_pair {D SI}
dict set spec inner_cut {{locali 5.45 1.645 5.65 1.815}}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 4 ss 2 ff 4}
