# Writes skeleton.mag: the student's starting point for lab 6 (boundary of 37 sites, rails, nwell,
# pin labels, the implant bands of the template with the well-tap column at x 9.66..10.58; no devices).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc skeleton.tcl
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 17.02
start_cell skeleton
rails $w
wells $w
set idx 2
foreach {name x0 y0 x1 y1 dir use} {
    CK1 2.465 1.105 2.80 1.275 input clock
    CK2 5.525 1.105 6.02 1.275 input clock
    CK3 8.905 1.105 9.24 1.275 input clock
    CK4 13.005 1.105 13.38 1.275 input clock
    CKT 16.265 1.105 16.60 1.275 input clock
    IN 0.425 1.01 0.595 2.30 input signal
    INB 2.215 1.785 2.635 1.955 input signal
    Q1 1.105 1.09 2.045 1.28 output signal
    Q2 4.325 1.09 5.265 1.28 output signal
    Q3 7.545 1.09 8.485 1.28 output signal
    Q4 11.685 1.09 12.625 1.28 output signal
    T 14.905 1.09 15.845 1.28 output signal
    TB 14.565 1.63 14.875 2.30 output signal
} {
    r locali $x0 $y0 $x1 $y1
    pin $name locali $x0 $y0 $x1 $y1 [incr idx] $dir $use
}
power_pins $w 0
std_props $w
# implant bands: the tap column (x 9.66..10.58) takes the tap cell's psdm/nsdm (docs/template.md)
set_hint MASKHINTS_NSDM "0 -38 1932 203 1932 -38 2116 38 1932 279 2116 506 2116 -38 3404 203"
set_hint MASKHINTS_PSDM "0 271 1932 582 1932 38 2116 195 1932 506 2116 582 2116 271 3404 582"
finish_cell skeleton [file dirname [info script]]
quit -noprompt
