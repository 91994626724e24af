# Lab 4 reference: pulse generator. One positive pulse on CKP per rising CLK edge.
dict set spec cell inpulse__pgen_1
dict set spec lab 04
dict set spec inputs {CLK}
dict set spec outputs {CKP}
# CLK is a level input (driven like any other input); the pulse is the cell's own output
dict set spec pulse_inputs {}
# nearest kit implementation: a delay cell plus an AND with one inverted input (8 + 7 sites)
dict set spec kit_ref {sky130_fd_sc_hd__dlygate4sd3_1+sky130_fd_sc_hd__and2b_2 15}
# step period (ns): the pulse (up to ~1.3 ns at ss) ends well before each step's end
dict set spec period {tt 2 ss 4}
# Outputs are sampled at each step's end, so the vectors check that CKP is back at 0 after every
# rising edge, stays 0 while CLK stays high or low, and that a falling edge gives no pulse.
# The pulse itself (width, height) is checked by the pulse_check below.
dict set spec vectors {
    {CLK 0} {CLK 1} {CLK 1} {CLK 0} {CLK 0} {CLK 1} {CLK 0} {CLK 1} {CLK 1} {CLK 0}
    {CLK 1} {CLK 0} {CLK 1} {CLK 0} {CLK 0} {CLK 1}
}
# Transient test of the pulse (labs/04_pgen/pulse.tcl, proc pulse_check): on the extracted
# netlist at the given corner, loaded as in the margin bench, every rising CLK edge must give
# exactly one CKP pulse that reaches 90 % of VDD, whose width at 50 % lies in the band, and CKP
# must stay below 10 % of VDD outside the pulses (falling CLK edges give none).
dict set spec pulse_check {
    script labs/04_pgen/pulse.tcl proc pulse_check
    width_band {tt {0.26 1.5} ss {0.56 2.5}}
}
# damage harness: CLK and CKP labels exchanged; inner cut removes the li1 straps from both output
# nfets' sources to the VGND rail, so CKP cannot fall after the first pulse
dict set spec swap_pair {CLK CKP}
dict set spec inner_cut {{locali 0.325 0.085 0.495 0.33} {locali 1.205 0.085 1.375 0.33}}
# Liberty (flow/char/pulse_char.tcl, type pulse): per output a rising_edge arc from CLK with
# cell_rise = CLK rise -> pulse start and cell_fall = CLK rise -> pulse end (50 % points), the
# output has no function (a pulse is not a Boolean function of CLK; declare it as a clock in SDC);
# a statetable names the delayed node that ends the pulse, so tools treat the cell as sequential.
# train: length (ns at tt, scaled by the corner) of the CLK high time that holds the whole pulse;
# load_index: loads the pulse still drives to 90 % of VDD at every corner and input slew.
dict set spec char {
    type pulse
    clock CLK
    outputs {CKP 1}
    train 1.5
    load_index {0.0005 0.0030 0.0080 0.0150 0.0300}
}
