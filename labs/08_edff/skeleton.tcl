# Writes skeleton.mag: the student's starting point for lab 8 (19-site boundary, rails, nwell,
# pin labels D, DE, CLK, Q on li1 where the reference has them, implant-edge properties; no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w [expr {19*0.46}]
start_cell skeleton
rails $w
wells $w
# each pin covers a free met1 track crossing: D (1.87,1.19) DE (2.55,1.53) CLK (2.89,1.53) Q (8.33,1.87)
foreach {name x1 y1 x2 y2 idx dir} {
    D   1.605 1.105 1.955 1.275 5 input
    DE  2.465 1.43  2.635 1.77  6 input
    CLK 2.805 1.445 2.995 1.615 7 input
    Q   8.245 1.785 8.535 1.955 8 output
} {
    r locali $x1 $y1 $x2 $y2
    pin $name locali $x1 $y1 $x2 $y2 $idx $dir signal
}
power_pins $w
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
