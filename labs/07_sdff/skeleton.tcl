# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
# 20 sites, the footprint of the drive-1 reference; the pins sit where the reference has them, each
# covering a met1 track crossing: SI (0.17, 1.19), SE (1.53, 1.53), D (1.87, 1.53), CLK (2.89, 1.19),
# Q (9.01, 1.19).
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w [expr {20*0.46}]
start_cell skeleton
rails $w
wells $w
r locali 0.305 0.28 0.475 2.425
r locali 0.085 1.105 0.475 1.275
pin SI locali 0.305 0.28 0.475 2.425 5 input signal
r locali 1.785 0.28 1.955 2.425
pin D locali 1.785 0.28 1.955 2.425 6 input signal
r locali 1.445 1.445 1.615 1.895
pin SE locali 1.445 1.445 1.615 1.895 7 input signal
r locali 2.95 0.77 3.12 1.275
r locali 2.805 1.105 3.12 1.275
pin CLK locali 2.95 0.77 3.12 1.275 8 input signal
r locali 8.715 0.28 8.885 2.425
r locali 8.715 1.105 9.095 1.275
pin Q locali 8.715 0.28 8.885 2.425 9 output signal
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
