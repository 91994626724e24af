# inpulse__edff_1: positive-edge D flip-flop with data enable, drive 1 (output inverter n 0.65 / p 1.0).
# 19 sites. Hand-placed by coordinates; the drawing is shared with inpulse__edff_2 (edff_layout.tcl).
source [file join [file dirname [info script]] .. .. flow draw.tcl]
source [file join [file dirname [info script]] edff_layout.tcl]
edff_draw inpulse__edff_1 1 [file dirname [info script]]
quit -noprompt
