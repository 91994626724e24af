# inpulse__edff_2: positive-edge D flip-flop with data enable, drive 2 (output inverter in two
# fingers, n 2 x 0.65 / p 2 x 1.0). 20 sites. Same drawing as inpulse__edff_1 with a second
# output finger and a rail contact at the right end (../inpulse__edff_1/edff_layout.tcl).
source [file join [file dirname [info script]] .. .. flow draw.tcl]
source [file join [file dirname [info script]] .. inpulse__edff_1 edff_layout.tcl]
edff_draw inpulse__edff_2 2 [file dirname [info script]]
quit -noprompt
