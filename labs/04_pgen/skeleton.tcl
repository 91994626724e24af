# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 6.44
start_cell skeleton
rails $w
wells $w
r locali 2.725 1.105 3.055 1.275
pin CLK locali 2.725 1.105 3.055 1.275 5 input clock
r locali 0.765 0.255 0.935 2.35
pin CKP locali 0.765 0.255 0.935 2.35 6 output clock
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
