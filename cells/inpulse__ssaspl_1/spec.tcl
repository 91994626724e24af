# Lab 3 reference: 7-transistor SSASPL pulsed latch. While the pulse CKP is high, Q takes D
# and QB takes DB (D and DB are complementary, e.g. Q/QB of the previous stage); it holds while
# CKP is low.
dict set spec cell inpulse__ssaspl_1
dict set spec lab 03
dict set spec inputs {CKP D DB}
dict set spec outputs {Q QB}
# inputs driven as pulses (1 in a step = one pulse of the corner's width in that step)
dict set spec pulse_inputs {CKP}
# pulse width (ns) per corner, inside the 300-500 ps range the lab uses. The extracted cell's
# minimum is about 0.37 ns at ss (labs/03_ssaspl/margins.tcl), so ss gets 0.5 ns.
dict set spec pulse_width {tt 0.4 ss 0.5 ff 0.4 sf 0.4 fs 0.4}
# step period (ns); 36 steps of 2.5 ns keep the ss run under 100 ns
dict set spec period {tt 2 ss 2.5}
# nearest kit cell and its width in sites
dict set spec kit_ref {sky130_fd_sc_hd__dlxtp_1 12}
# Output swing requirement. The latch's pull-down only has to win against the pfet; once CKP
# falls the cross-coupled inverters must restore full levels. Each value is the largest
# allowed distance from the rail as a fraction of VDD: at the sample point of every step
# (the step's end, at least 1 ns after the pulse's falling edge at every corner) an output
# expected 1 must be >= (1-0.1)*VDD and an output expected 0 must be <= 0.1*VDD.
dict set spec swing {Q 0.1 QB 0.1}
# each step sets some inputs (the rest keep their value); outputs are compared at the step's end.
# CKP is written in every step; D and DB are always complementary.
dict set spec vectors {
    {CKP 1 D 1 DB 0} {CKP 0 D 0 DB 1} {CKP 1 D 0 DB 1} {CKP 0 D 1 DB 0}
    {CKP 0 D 0 DB 1} {CKP 1 D 1 DB 0} {CKP 1 D 1 DB 0} {CKP 1 D 0 DB 1}
    {CKP 1 D 0 DB 1} {CKP 0 D 1 DB 0} {CKP 1 D 1 DB 0} {CKP 0 D 0 DB 1}
    {CKP 0 D 1 DB 0} {CKP 1 D 0 DB 1} {CKP 0 D 1 DB 0} {CKP 1 D 1 DB 0}
    {CKP 1 D 0 DB 1} {CKP 1 D 1 DB 0} {CKP 1 D 0 DB 1} {CKP 0 D 0 DB 1}
    {CKP 0 D 1 DB 0} {CKP 0 D 0 DB 1} {CKP 1 D 1 DB 0} {CKP 0 D 1 DB 0}
    {CKP 1 D 0 DB 1} {CKP 0 D 0 DB 1} {CKP 1 D 1 DB 0} {CKP 0 D 0 DB 1}
    {CKP 1 D 0 DB 1} {CKP 1 D 1 DB 0} {CKP 0 D 0 DB 1} {CKP 1 D 0 DB 1}
    {CKP 0 D 1 DB 0} {CKP 1 D 1 DB 0} {CKP 0 D 0 DB 1} {CKP 1 D 0 DB 1}
}
# damage harness and the lab's planted fault: cut the met1 strap that joins the two halves of the
# shared pull-down (foot) node X; one data pull-down then floats.
dict set spec inner_cut {{metal1 1.0 0.30 1.5 0.70}}
# characterization: a pulsed latch (Liberty latch() enabled by CKP); D and DB are driven as a
# complementary pair; Q follows D and QB its complement. Pulse widths as in the function test.
dict set spec char {type plat clock CKP data D data_bar DB outputs {Q 1 QB 0} pulse_width {tt 0.4 ss 0.5 ff 0.4}}
# what a user of the cell must guarantee (printed in the datasheet)
dict set spec datasheet_notes {The pulse on CKP must be at least the Liberty min_pulse_width (0.162 ns tt, 0.363 ns ss, 0.094 ns ff) and, for mismatch margin, 0.50 ns at ss (no failure in 500 Monte Carlo samples; docs/ssaspl_margins.md). D and DB must be complementary and stable from the setup time before the falling edge of CKP to the hold time after it. Liberty models the cell as a latch() enabled by CKP, with D's constraints copied to DB (rise and fall swapped). While CKP is low a D/DB edge disturbs Q by about 10 % of VDD (charge sharing with the floating foot node); loads below 3 fF make this worse.}
# transparent-arc check (flow/char/transparent_check.tcl), with pulses wide enough that a data
# edge a quarter into them still meets the setup before their end: a D/DB edge during the pulse, Q's
# arrival in OpenSTA against ngspice
dict set spec transparent_check {clock CKP data D data_bar DB tie {} output Q outputs {Q QB} pulse {tt 1.0 ss 1.5}}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 2 ss 2 ff 2}
