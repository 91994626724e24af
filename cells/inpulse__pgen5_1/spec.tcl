# Lab 5 reference: five-phase non-overlap delayed pulse generator. One rising CLK edge gives one
# pulse on each output, in the order CKT, CK4, CK3, CK2, CK1 (reference paper, Figs. 5-7).
dict set spec cell inpulse__pgen5_1
dict set spec lab 05
dict set spec inputs {CLK}
dict set spec outputs {CKT CK4 CK3 CK2 CK1}
dict set spec pulse_inputs {}
# nearest kit implementation: per phase a delay cell and an AND with one inverted input
# (dlygate4sd3_1 8 + and2b_2 7 sites), plus four inverters (inv_1, 3 sites) for the gaps
dict set spec kit_ref {5x(sky130_fd_sc_hd__dlygate4sd3_1+and2b_2)+4xinv_1 87}
# load of each output in the function test: four SSASPL CKP inputs + wire (labs/05_pgen5/handout.md)
dict set spec load_ff 20
# step period (ns): the whole pulse train (about 4 ns at tt, 8 ns at ss after the edge) ends
# before the step's end
dict set spec period {tt 6 ss 10}
# Outputs are sampled at each step's end: every output must be back at 0 after every rising edge,
# stay 0 while CLK stays high or low, and a falling edge gives no pulse. The pulses themselves
# (one per edge per output, width, order, gaps) are checked by the pulse_check below.
dict set spec vectors {
    {CLK 0} {CLK 1} {CLK 0} {CLK 1} {CLK 1} {CLK 0} {CLK 0} {CLK 1}
}
# Transient test of the pulses (labs/05_pgen5/phases.tcl sources labs/04_pgen/pulse.tcl, proc
# pulse_check): extracted netlist, each output loaded by 20 fF, three CLK periods; per period
# every output pulses exactly once, reaches 90 % of VDD, has its width at 50 % in the band, stays
# below 10 % of VDD in the quiet window, and each pulse starts at least min_gap after the previous
# output's pulse ends (order CKT, CK4, CK3, CK2, CK1).
dict set spec pulse_check {
    script labs/05_pgen5/phases.tcl proc pulse_check
    width_band {tt {0.26 1.5} ss {0.56 2.5}}
    min_gap {tt 0.05 ss 0.05}
}
# damage harness: CK1 and CKT labels exchanged (the function test samples 0 on both; the
# pulse_check order test is what tells them apart); the inner cut removes the li1 straps from
# the CKT output nfets' sources to VGND, so CKT cannot fall after its first pulse
dict set spec swap_pair {CK1 CKT}
dict set spec inner_cut {{locali 0.325 0.085 0.495 0.33} {locali 1.205 0.085 1.375 0.33}}
# Liberty (flow/char/pulse_char.tcl, type pulse): per output a rising_edge arc from CLK with
# cell_rise = CLK rise -> pulse start and cell_fall = CLK rise -> pulse end (50 % points), the
# outputs have no function (pulses are not Boolean functions of CLK; declare them as clocks in
# SDC; a statetable names the node ending each pulse, so tools treat the cell as sequential).
# train: length (ns at tt, scaled by the corner) of the CLK high time that holds the whole pulse
# train; load_index: loads every pulse still drives to 90 % of VDD at every corner and slew.
dict set spec char {
    type pulse
    clock CLK
    outputs {CKT 1 CK4 1 CK3 1 CK2 1 CK1 1}
    train 5.0
    load_index {0.0005 0.0030 0.0080 0.0150 0.0300}
}
# run time (CI: every Liberty on 2 cores): the clock low time only holds the falling-edge event
# (1.5 ns at tt, scaled), and the table runs' largest step is 20 ps (the 50 % and 20-80 % points
# are interpolated between steps; the pulse edges are 25-200 ps)
dict set spec char low 1.5
dict set spec char max_step 0.02
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 2 ss 2 ff 2}
