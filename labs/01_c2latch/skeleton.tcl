# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 4.14
start_cell skeleton
rails $w
wells $w
r locali 2.87 1.20 3.20 1.37
pin D locali 2.87 1.20 3.20 1.37 5 input signal
r locali 3.43 0.765 3.60 1.095
pin GATE locali 3.43 0.765 3.60 1.095 6 input signal
r locali 0.20 0.28 0.37 2.415
pin Q locali 0.20 0.28 0.37 2.415 7 output signal
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
