# Lab 9 reference: scan pulsed latch. While the pulse CKP is high, Q takes (SE ? SI : D) and QB
# its complement; both hold while CKP is low.
dict set spec cell inpulse__sspl_1
dict set spec lab 09
dict set spec inputs {CKP D SI SE}
dict set spec outputs {Q QB}
# inputs driven as pulses (1 in a step = one pulse of the corner's width in that step)
dict set spec pulse_inputs {CKP}
# pulse width (ns) per corner (minimum widths: docs/scanpl_margins.md)
dict set spec pulse_width {tt 0.4 ss 0.5 ff 0.4 sf 0.4 fs 0.4}
# step period (ns): D, SI and SE change at the start of a step and the pulse starts a quarter
# period later, so an input edge precedes the end of the pulse by 0.9 ns at tt and 2.0 ns at ss,
# more than the setup times (0.44 ns at tt; at ss a rising input needs 1.91 ns with a 0.5 ns
# pulse: docs/scanpl_margins.md)
dict set spec period {tt 2 ss 6}
# nearest kit cell and its width in sites
dict set spec kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
# Output swing requirement: at the sample point of every step (its end, well after the pulse) an
# output expected 1 must be >= 0.9*VDD and an output expected 0 <= 0.1*VDD.
dict set spec swing {Q 0.1 QB 0.1}
# each step sets some inputs (the rest keep their value); outputs are compared at the step's end.
# Every rise and fall of D, SI and SE occurs both in a step with a pulse and in one without; the
# captures with SE = 0 and with SE = 1 see D and SI at different values (so a D/SI swap shows),
# and SE changes without a pulse while the other input differs (the latch must not follow).
dict set spec vectors {
    {CKP 1 D 1 SI 0 SE 0} {CKP 0 D 0} {CKP 1} {CKP 0 SI 1}
    {CKP 1 SE 1} {CKP 0 SE 0} {CKP 0 D 1} {CKP 1 SI 0}
    {CKP 1 D 0 SE 1} {CKP 1 SI 1} {CKP 0 SI 0} {CKP 1 D 1}
    {CKP 0 SE 0} {CKP 1} {CKP 0 SE 1} {CKP 0 D 0}
    {CKP 1 SI 1 SE 0} {CKP 0 D 1} {CKP 0 SI 0} {CKP 1 SE 1 SI 1}
    {CKP 1 SI 0} {CKP 1 SE 0} {CKP 0 D 0} {CKP 1 SI 1}
    {CKP 1 SE 1} {CKP 0 SI 0} {CKP 1 D 1} {CKP 1 SE 0 D 0}
    {CKP 1 D 1} {CKP 0 SE 1} {CKP 1 SI 1} {CKP 1 SI 0}
    {CKP 0 SI 1} {CKP 0 SE 0} {CKP 1 D 0} {CKP 1 D 1}
    {CKP 0 D 0} {CKP 1 SE 1} {CKP 0 SE 0} {CKP 1}
    {CKP 1 SE 1 SI 0 D 1} {CKP 1 SE 0} {CKP 0 D 0 SI 1} {CKP 1 SE 1 SI 0}
}
# damage harness and the lab's planted fault: the labels D and SI swapped; and a cut of the QB
# li column between the nfets and the QB bar: the QB nfet drains lose their pull-up, the QB pfet,
# and the gate of the Q-side inverter
dict set spec swap_pair {D SI}
dict set spec inner_cut {{locali 2.90 1.00 3.15 1.50}}
# characterization: a pulsed latch (Liberty latch() enabled by CKP) with the scan path tied off
# (SE = 0, SI = 0); Q follows D, QB its complement
# time_scale 2: the scan mux in front of the SSASPL core puts the setup of D beyond the default
# bisection bound (0.5 K ns) at tt. ss pulses of 0.6 ns: with 0.5 ns the latch does not write 5 fF at ss
# side: SI and SE get their own runs (capacitance, setup/hold): SI as the data with SE = 1, SE as
# the data with D = 0 and SI = 1 (SE = 1 selects a 1)
dict set spec char {type plat clock CKP data D outputs {Q 1 QB 0} tie {SE 0 SI 0} side {SI {SE 1 D 0} SE {D 0 SI 1}} next {(D&!SE)|(SI&SE)} pulse_width {tt 0.4 ss 0.6 ff 0.4} time_scale 2}
# transparent-arc check (flow/char/transparent_check.tcl): a D edge during the pulse (SE = 0),
# Q's arrival in OpenSTA against ngspice. A rising D needs about 0.37 ns (tt) and 1.9 ns (ss) of
# setup before the pulse ends (docs/scanpl_margins.md), most of the characterization's pulse, so
# the check uses pulses wide enough to write a D that arrives a quarter into them
dict set spec transparent_check {clock CKP data D data_bar {} tie {SE 0 SI 0} output Q outputs {Q QB} pulse {tt 1.0 ss 3.0}}
# table windows' starting scale per corner (flow/char: the scale the 2026-12-17 regeneration
# needed, so the table runs are not repeated at x1, x2, ... first)
dict set spec char table_scale {tt 2 ss 2 ff 1}
