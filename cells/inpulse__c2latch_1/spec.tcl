# Lab 1 reference: clocked-inverter (C2MOS) latch, transparent while GATE is high.
dict set spec cell inpulse__c2latch_1
dict set spec lab 01
dict set spec inputs {D GATE}
dict set spec outputs {Q}
# inputs driven as pulses (1 in a step = one pulse of the corner's width in that step)
dict set spec pulse_inputs {}
# nearest kit cell and its width in sites
dict set spec kit_ref {sky130_fd_sc_hd__dlxtp_1 12}
# each step sets some inputs (the rest keep their value); outputs are compared at the step's end
dict set spec vectors {
    {GATE 1 D 0} {D 1} {D 0} {D 1} {GATE 0} {D 0} {D 1} {D 0} {GATE 1} {GATE 0}
    {D 1} {GATE 1} {D 0} {GATE 0} {D 1} {D 0} {GATE 1} {D 1} {GATE 0} {D 0}
    {GATE 1} {GATE 0} {D 1} {GATE 1} {GATE 0} {D 0} {D 1} {GATE 1} {D 0} {D 1}
    {GATE 0} {D 0} {GATE 1} {D 1} {GATE 0} {D 0} {GATE 1} {GATE 0}
}
# damage harness: the inner node cut removes the li1 strap from X to the output inverter's gate
dict set spec inner_cut {{locali 0.80 1.265 1.90 1.435}}
# characterization: a level latch on GATE; minimum-size devices make it slower than the kit's
# latches (no window stretch needed)
dict set spec char {type latch clock GATE data D}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 8 ss 4 ff 8}
