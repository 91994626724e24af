# inpulse__sdff_2: mux-scan D flip-flop, drive 2 (21 sites): the drive-1 layout of
# ../inpulse__sdff_1/sdff.tcl with a second output finger. Writes inpulse__sdff_2.mag next to itself.
set drive 2
set outdir [file dirname [info script]]
source [file join $outdir .. inpulse__sdff_1 sdff.tcl]
quit -noprompt
