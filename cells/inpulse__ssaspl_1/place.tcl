# inpulse__ssaspl_1: 7-transistor SSASPL pulsed latch (lab 3 reference), drawn from scratch.
# While CKP is high, D pulls QB low (or DB pulls Q low) through the shared foot X;
# two cross-coupled inverters hold Q/QB while CKP is low.
#
# nmos strip (left to right), W = 0.65 for every nfet:
#   X | D | QB | (Q) | VGND | (QB) | Q | DB | X | CKP | VGND
# pmos strip above the two inverter gates, W = 0.42 (pfet_01v8_hvt):
#   QB | (Q) | VPWR | (QB) | Q
# The two X diffusions are joined by a met1 strap over the nmos strip.
# Gate cross-coupling: li1 track low in the gap joins gate (Q) to the Q column,
# li1 track high in the gap joins gate (QB) to the QB column.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 3.22
set name inpulse__ssaspl_1
start_cell $name
rails $w
wells $w

# ---- nmos strip (W = 0.65), 0.24 to 0.89: the derived nsdm then stays inside the
# template's 1.015 band, so two abutted SSASPLs leave no nsdm notch (nsdm.1)
r ndiffusion 0.275 0.24 2.965 0.89
# gates: D, Q(N4), QB(N3), DB, CKP
set gates {0.56 1.115 1.545 2.10 2.53}
# ---- poly: lines (nmos-only gates end in the gap, inverter gates run into the pmos)
r poly 0.56 0.11 0.71 1.34
r poly 1.115 0.11 1.265 2.60
r poly 1.545 0.11 1.695 2.60
r poly 2.10 0.11 2.25 1.88
r poly 2.53 0.11 2.68 1.325
foreach x $gates {
    r scnfet $x 0.24 [expr {$x+0.15}] 0.89
}
# nmos diffusion contacts
# (two licons per node where the strip allows: licon resistance dominates the pull-down path)
foreach y {0.29 0.63} {
    r ndiffc 0.335 $y 0.505 [expr {$y+0.17}] ;# X
    r ndiffc 1.32 $y 1.49 [expr {$y+0.17}]   ;# VGND
    r ndiffc 2.305 $y 2.475 [expr {$y+0.17}] ;# X
    r ndiffc 2.735 $y 2.905 [expr {$y+0.17}] ;# VGND
}
foreach y {0.335 0.68} {
    r ndiffc 0.765 $y 0.935 [expr {$y+0.17}] ;# QB
    r ndiffc 1.875 $y 2.045 [expr {$y+0.17}] ;# Q
}

# ---- pmos strip (W = 0.42)
r pdiffusion 0.725 2.05 2.085 2.47
r scpfethvt 1.115 2.05 1.265 2.47
r scpfethvt 1.545 2.05 1.695 2.47
r pdiffc 0.765 2.175 0.935 2.345 ;# QB
r pdiffc 1.32 2.175 1.49 2.345  ;# VPWR
r pdiffc 1.875 2.175 2.045 2.345 ;# Q

# ---- poly contacts
r poly 0.375 1.01 0.71 1.34       ;# D
r polycont 0.425 1.09 0.595 1.26
r poly 1.055 1.01 1.325 1.34      ;# gate Q (N4, P2)
r polycont 1.105 1.09 1.275 1.26
r poly 1.485 1.55 1.755 1.88      ;# gate QB (N3, P1)
r polycont 1.535 1.63 1.705 1.80
r poly 2.10 1.55 2.435 1.88       ;# DB
r polycont 2.215 1.63 2.385 1.80
r poly 2.47 1.055 2.80 1.325      ;# CKP
r polycont 2.55 1.105 2.72 1.275

# ---- li1
r locali 0.255 0.255 0.585 0.84   ;# X (left)
r locali 2.225 0.255 2.555 0.84   ;# X (right)
r locali 0.765 0.255 0.935 2.425  ;# QB column
r locali 1.535 1.55 1.705 1.88    ;# QB track to gate QB
r locali 0.765 1.63 1.705 1.80
r locali 1.875 0.255 2.045 2.425  ;# Q column
r locali 1.105 1.01 1.275 1.34    ;# Q track to gate Q
r locali 1.105 1.09 2.045 1.28
r locali 1.32 -0.085 1.49 0.80    ;# VGND (middle)
r locali 1.24 0.255 1.57 0.80
r locali 2.735 -0.085 2.905 0.88  ;# VGND (right)
r locali 1.32 2.095 1.49 2.805    ;# VPWR
r locali 0.425 1.01 0.595 1.34    ;# D
r locali 2.215 1.55 2.385 1.88    ;# DB
r locali 2.215 1.785 2.635 1.955
r locali 2.465 1.105 2.80 1.275   ;# CKP
# the two X diffusions joined in met1 (crosses the QB and Q li1 columns)
r viali 0.335 0.41 0.505 0.58
r viali 2.305 0.41 2.475 0.58
r metal1 0.275 0.38 2.535 0.61

# ---- pins (li1, each covering a met1 track crossing)
pin D locali 0.425 1.01 0.595 1.34 5 input signal
pin DB locali 2.215 1.785 2.635 1.955 6 input signal
pin CKP locali 2.465 1.105 2.80 1.275 7 input clock
pin Q locali 1.105 1.09 2.045 1.28 8 output signal
pin QB locali 0.765 1.65 0.935 2.345 9 output signal
power_pins $w
std_props $w
finish_cell $name [file dirname [info script]]
quit -noprompt
