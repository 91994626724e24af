# inpulse__tap_1: one site, nwell tied to VPWR, substrate to VGND (drawn from scratch)
source [file join [file dirname [info script]] .. flow draw.tcl]
set w 0.46
start_cell inpulse__tap_1
rails $w
wells $w
# substrate tap (VGND)
r psubdiff 0.145 0.33 0.315 0.85
r psubdiffcont 0.145 0.505 0.315 0.675
r locali 0.145 -0.085 0.315 0.755
# nwell tap (VPWR)
r nsubdiff 0.145 1.6 0.315 2.4
r nsubdiffcont 0.145 1.76 0.315 1.93
r nsubdiffcont 0.145 2.1 0.315 2.27
r locali 0.145 1.68 0.315 2.805
power_pins $w 0
std_props $w
# a tap cell: placers and checkers find it by this class (hd's tapvpwrvgnd_1 has it too)
property LEFclass "CORE WELLTAP"
set_hint MASKHINTS_PSDM "0 38 92 195 0 506 92 582"
set_hint MASKHINTS_NSDM "0 -38 92 38 0 279 92 506"
finish_cell inpulse__tap_1 [file join [file dirname [info script]]]
quit -noprompt
