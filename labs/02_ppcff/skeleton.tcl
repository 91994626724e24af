# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
# 13 sites, the reference's footprint; the pins sit where the reference has them, each covering a
# met1 track crossing: D (0.17, y), CLK (5.61, 1.53), Q (4.59, 1.19) once Q's li reaches it.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w [expr {13*0.46}]
start_cell skeleton
rails $w
wells $w
r locali 0.085 0.28 0.255 2.425
pin D locali 0.085 0.28 0.255 2.425 5 input signal
r locali 5.335 1.185 5.695 1.695
pin CLK locali 5.335 1.185 5.695 1.695 6 input signal
r locali 4.655 0.28 4.825 2.425
pin Q locali 4.655 0.28 4.825 2.425 7 output signal
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
