# Lab 6 reference: 4-bit sub shift register (five SSASPLs: Q1..Q4 and the temporary latch T).
# Data moves IN -> Q1 -> Q2 -> Q3 -> Q4 -> T once per shift cycle of five non-overlapping pulses,
# CKT first, then CK4, CK3, CK2, CK1, so that each latch updates after the one it feeds.
dict set spec cell inpulse__sub4_1
dict set spec lab 06
dict set spec inputs {CKT CK4 CK3 CK2 CK1 IN INB}
dict set spec outputs {Q1 Q2 Q3 Q4 T TB}
# pulse inputs: 1 in a step = one pulse of the corner's width in that step. flow/func.tcl fires
# all pulses of a step at the same time in ngspice (a quarter period into the step) but one
# after the other in the Verilog bench, so every step below pulses exactly ONE phase.
dict set spec pulse_inputs {CKT CK4 CK3 CK2 CK1}
# pulse width (ns) per corner, as for the SSASPL (docs/ssaspl_margins.md: 0.5 ns at ss)
dict set spec pulse_width {tt 0.4 ss 0.5 ff 0.4 sf 0.4 fs 0.4}
# step period (ns): one phase pulse per step
dict set spec period {tt 2 ss 2.5}
# nearest kit implementation, compared per bit: 4 bits against 4 x sky130_fd_sc_hd__dfxtp_1
# (16 sites each), i.e. 35 sites against 64
dict set spec kit_ref {4xsky130_fd_sc_hd__dfxtp_1 64}
# Output swing: every output within 10 % of its rail at the end of each step (>= 1 ns after the
# step's pulse at every corner), as for the SSASPL.
dict set spec swing {Q1 0.1 Q2 0.1 Q3 0.1 Q4 0.1 T 0.1 TB 0.1}
# 18 shift cycles of 5 steps (CKT, CK4, CK3, CK2, CK1). The data bit of a cycle is written on IN
# (and its complement on INB) in the CK1 step on even cycles and already in the CKT step on odd
# cycles, so Q1 must also hold against a changed IN for four steps. Bits: runs of three 1s and
# 0s, alternation, pairs. Each step's pulse input is written in every step where it changes.
dict set spec vectors {
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 1 INB 0}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 1 INB 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 1 INB 0}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 0 INB 1} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 0 INB 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 0 INB 1} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 1 INB 0}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 0 INB 1} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 1 INB 0}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 0 INB 1} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 1 INB 0}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 1 INB 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 0 INB 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 0 INB 1} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 1 INB 0}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 0 INB 1} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1 IN 0 INB 1}
    {CKT 1 CK4 0 CK3 0 CK2 0 CK1 0 IN 1 INB 0} {CKT 0 CK4 1} {CK4 0 CK3 1} {CK3 0 CK2 1} {CK2 0 CK1 1}
}
# damage harness: IN and INB labels exchanged (Q1 would hold the complement); inner cut removes
# the met1 strap that joins the two halves of the foot node X of latch Q3 (x 6.44 + 1.0..1.5)
dict set spec swap_pair {IN INB}
dict set spec inner_cut {{metal1 7.44 0.30 7.94 0.70}}
# Liberty (flow/char/pulse_char.tcl, type sub). Model: per latch output a rising_edge arc from
# its pulse pin (cell_rise: a 1 written, cell_fall: a 0 written, measured from the pulse's rising
# edge with pulses of pulse_width), setup/hold of IN/INB (switched together) to the FALLING edge
# of CK1, the pulse of the latch IN feeds (char.tcl's plat rules), min_pulse_width on CK1, pin
# capacitances, energy per pulse, leakage in every reachable state of the pulse pins, IN and the
# latches. A statetable gives the five latches for one pulse high at a time (overlapping pulses
# unspecified), no function groups: the transfer Q1 -> Q2 ... relies on the phase order CKT, CK4,
# CK3, CK2, CK1, which the user's clocks (inpulse__pgen5_1 arcs as generated clocks) must provide.
# Loads: the outputs are the storage nodes (SSASPL plat load index, up to 5 fF; at ss up to 3.5 fF:
# the T latch, both of whose storage nodes are pins, wrote 5 fF on each only marginally with a
# 0.3 ns pulse slew at ss, T rising 2.7 to 5.2 ns after the pulse and later still as the table
# windows grew, against 0.85 ns at 3.5 fF).
dict set spec char {
    type sub
    clock CK1
    data IN
    data_bar INB
    latches {CK1 {Q1} CK2 {Q2} CK3 {Q3} CK4 {Q4} CKT {T TB}}
    outputs {Q1 1 Q2 1 Q3 1 Q4 1 T 1 TB 0}
    pulse_width {tt 0.4 ss 0.6 ff 0.4}
    load_index {tt {0.0005 0.0010 0.0020 0.0035 0.0050} ff {0.0005 0.0010 0.0020 0.0035 0.0050} ss {0.0005 0.0010 0.0020 0.0030 0.0035}}
    cons_load 0.0030
}
# ss pulses of 0.6 ns (pgen5 gives wider ones at ss; lab 5 band 0.56..2.5 ns): with 0.5 ns and
# a 0.3 ns pulse slew the T latch does not write 3.5-5 fF at ss
# pulse slews up to 0.5 ns (max_transition of the pulse pins): the pulses come from
# inpulse__pgen5_1, whose outputs rise in at most ~0.3 ns at its 30 fF max_capacitance (and a
# 1.5 ns slew would stretch a 0.4 ns pulse past its phase slot); this also keeps the run short
dict set spec char slew_index {0.0100 0.0500 0.1500 0.3000 0.5000}
# transparent-arc check (flow/char/transparent_check.tcl), with pulses wide enough that a data
# edge a quarter into them still meets the setup before their end: an IN/INB edge during the CK1 pulse,
# Q1's arrival in OpenSTA against ngspice (the other pulse pins low)
dict set spec transparent_check {clock CK1 data IN data_bar INB tie {CK2 0 CK3 0 CK4 0 CKT 0} output Q1 outputs {Q1 Q2 Q3 Q4 T TB} pulse {tt 1.0 ss 1.5}}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 2 ss 2 ff 2}
