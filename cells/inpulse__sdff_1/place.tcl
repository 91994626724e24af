# inpulse__sdff_1: mux-scan D flip-flop, drive 1 (20 sites). The layout is shared with
# inpulse__sdff_2 in sdff.tcl; this script writes inpulse__sdff_1.mag next to itself.
set drive 1
set outdir [file dirname [info script]]
source [file join $outdir sdff.tcl]
quit -noprompt
