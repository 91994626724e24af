# inpulse__pgen_1: pulse generator (lab 4 reference). CKP = CLK AND NOT(CLK delayed): a positive
# pulse on every rising CLK edge, from a 3-inverter delay chain, a NAND2 and a 2-finger inverter.
# The pulse width is set by the middle inverter's long pfet (L = 1.0, it charges d2 on the
# rising CLK edge), so the width follows the pfet as the SSASPL's minimum pulse does. 14 sites.
# Islands of diffusion, left to right (n and p share the poly columns):
#   OUT  : rail | gO1 | CKP | gO2 | rail            (2 fingers, gates joined by a poly bar)
#   C    : nb/VPWR | gB=d3 | na/nb | gA=CLK | rails | g1=CLK | d1   (NAND2 + first inverter;
#          gA and g1 are joined by a poly bar that carries the CLK pin contact)
#   D    : rail | g2=d1 (pfet L 1.0) | d2
#   E    : rail | g3=d2 | d3
# d3 runs back to gB on met1 (the only met1 besides the rails).
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 6.44
set name inpulse__pgen_1
start_cell $name
rails $w
wells $w

proc lic {type x y} { r $type $x $y [expr {$x+0.17}] [expr {$y+0.17}] }
# vertical poly gate from y0 to y1
proc gate {x0 x1 {y0 0.105} {y1 2.59}} { r poly $x0 $y0 $x1 $y1 }
# poly contact of 0.17 at (x,y) lower-left, in a poly pad {px0 py0 px1 py1}
proc pcont {x y px0 py0 px1 py1} {
    r poly $px0 $py0 $px1 $py1
    r polycont $x $y [expr {$x+0.17}] [expr {$y+0.17}]
}

# ---------------- OUT island: nmos 2 x 0.65, pmos 2 x 0.90
r ndiff 0.265 0.235 1.415 0.885
r pdiff 0.265 1.565 1.415 2.465
foreach x {0.555 0.995} {
    gate $x [expr {$x+0.15}] 0.105 2.595
    channel scnfet $x 0.235 [expr {$x+0.15}] 0.885
    channel scpfethvt $x 1.565 [expr {$x+0.15}] 2.465
}
foreach x {0.325 0.765 1.205} {
    lic ndiffc $x 0.335
    if {$x != 1.205} { lic ndiffc $x 0.675 }
    lic pdiffc $x 1.70
    lic pdiffc $x 2.10
}
# gate bar and the contact for nb
r poly 0.555 1.025 1.325 1.355
r polycont 1.105 1.105 1.275 1.275
r locali 1.105 1.025 1.275 1.355
# rails
r locali 0.325 -0.085 0.495 0.925
r locali 1.205 -0.085 1.375 0.585
r locali 0.325 1.62 0.495 2.805
r locali 1.205 1.62 1.375 2.805
# CKP column
r locali 0.765 0.255 0.935 2.35

# ---------------- C island: NAND2 (gB = d3, gA = CLK) and inverter 1 (g1 = CLK)
r ndiff 1.865 0.235 3.455 0.885
r pdiff 1.865 2.04 3.455 2.46
foreach x {2.155 2.595 3.035} {
    gate $x [expr {$x+0.15}]
    channel scnfet $x 0.235 [expr {$x+0.15}] 0.885
    channel scpfethvt $x 2.04 [expr {$x+0.15}] 2.46
}
foreach x {1.925 2.805} {
    lic ndiffc $x 0.335
    lic ndiffc $x 0.675
}
lic ndiffc 3.245 0.335
foreach x {1.925 2.365 2.805 3.245} { lic pdiffc $x 2.165 }
# CLK: poly bar gA..g1 with the contact over the rail column
r poly 2.595 1.025 3.185 1.355
r polycont 2.805 1.105 2.975 1.275
r locali 2.725 1.105 3.055 1.275
# d3 contact on gB (pad reaching left over the cc0 column)
pcont 1.985 1.635 1.935 1.555 2.305 1.885
r locali 1.985 1.555 2.155 1.885
# nb: cc0 nmos, cc1 pmos, the OUT gate contact
r locali 1.925 0.255 2.095 1.275
r locali 1.105 1.105 2.535 1.275
r locali 2.365 1.105 2.535 2.415
# rails
r locali 2.805 -0.085 2.975 0.925
r locali 2.805 2.085 2.975 2.805
r locali 1.925 2.085 2.095 2.805
# d1 column and d1 to g2
r locali 3.245 0.255 3.415 2.415
r locali 3.245 1.105 4.235 1.275

# ---------------- D island: inverter 2, pfet L = 1.0
r ndiff 3.725 0.235 5.265 0.655
r pdiff 3.725 2.04 5.265 2.46
r poly 3.995 0.105 4.145 1.91
r poly 3.995 1.91 4.995 2.59
channel scnfet 3.995 0.235 4.145 0.655
channel scpfethvt 3.995 2.04 4.995 2.46
lic ndiffc 3.765 0.36
lic pdiffc 3.765 2.165
lic ndiffc 5.055 0.36
lic pdiffc 5.055 2.165
pcont 3.985 1.105 3.935 1.025 4.205 1.355
r locali 3.765 -0.085 3.935 0.61
r locali 3.765 2.085 3.935 2.805
# d2 column and d2 to g3
r locali 5.055 0.28 5.225 2.415
r locali 5.055 1.105 5.845 1.275
r locali 5.675 1.025 5.845 1.355

# ---------------- E island: inverter 3
r ndiff 5.535 0.235 6.225 0.655
r pdiff 5.535 2.04 6.225 2.46
gate 5.805 5.955
channel scnfet 5.805 0.235 5.955 0.655
channel scpfethvt 5.805 2.04 5.955 2.46
lic ndiffc 5.575 0.36
lic pdiffc 5.575 2.165
lic ndiffc 6.015 0.36
lic pdiffc 6.015 2.165
pcont 5.675 1.105 5.625 1.025 5.955 1.355
r locali 5.575 -0.085 5.745 0.61
r locali 5.575 2.085 5.745 2.805
# d3 column, up to met1 and back to gB
r locali 6.015 0.28 6.185 2.415
r viali 6.015 1.635 6.185 1.805
r viali 1.985 1.635 2.155 1.805
r metal1 1.925 1.605 6.245 1.835

# ---------------- pins
pin CLK locali 2.725 1.105 3.055 1.275 5 input clock
pin CKP locali 0.765 0.255 0.935 2.35 6 output clock
power_pins $w
std_props $w
finish_cell $name [file dirname [info script]]
quit -noprompt
