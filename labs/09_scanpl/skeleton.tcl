# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 5.98
start_cell skeleton
rails $w
wells $w
foreach {name x0 y0 x1 y1 idx dir use} {
    D   0.085 0.28 0.38 0.61 5 input signal
    SI  1.05 0.28 1.275 0.61 6 input signal
    SE  0.765 1.55 1.01 1.955 7 input signal
    CKP 4.38 1.01 4.675 1.34 8 input clock
    Q   3.28 1.01 4.21 1.34 9 output signal
    QB  2.805 0.425 3.11 0.595 10 output signal
} {
    r locali $x0 $y0 $x1 $y1
    pin $name locali $x0 $y0 $x1 $y1 $idx $dir $use
}
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
