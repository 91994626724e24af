# Writes skeleton.mag: the student's starting point (boundary, rails, wells, pin labels, no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
# The reference needs two well/substrate tap columns (84 sites); the skeleton keeps the
# template's implant bands, which a student's tap columns must cut out as the reference does.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 38.64
start_cell skeleton
rails $w
wells $w
r locali 2.725 1.105 3.055 1.275
pin CLK locali 2.725 1.105 3.055 1.275 5 input clock
set idx 6
foreach name {CKT CK4 CK3 CK2 CK1} x {0.765 9.265 16.745 24.225 32.725} {
    r locali $x 0.255 [expr {$x+0.17}] 2.35
    pin $name locali $x 0.255 [expr {$x+0.17}] 2.35 $idx output clock
    incr idx
}
power_pins $w 0
std_props $w
finish_cell skeleton [file dirname [info script]]
quit -noprompt
