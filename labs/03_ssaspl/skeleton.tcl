# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 3.22
start_cell skeleton
rails $w
wells $w
foreach {name x0 y0 x1 y1 idx dir} {
    D   0.425 1.01 0.595 1.34 5 input
    DB  2.215 1.785 2.635 1.955 6 input
    CKP 2.465 1.105 2.80 1.275 7 input
    Q   1.105 1.09 2.045 1.28 8 output
    QB  0.765 1.65 0.935 2.345 9 output
} {
    r locali $x0 $y0 $x1 $y1
    pin $name locali $x0 $y0 $x1 $y1 $idx $dir signal
}
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
