# inpulse__ppcff_1: 16-transistor PPCFF-style master-slave flip-flop, positive edge.
# Local clock inverter (CLK -> CLKB); master = nmos pass (CLKB) + inverter + clocked-inverter
# feedback (on while CLK high); slave = nmos pass (CLK) + inverter + clocked-inverter feedback
# (on while CLK low). Drawn from scratch by coordinates (um), 13 sites.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w [expr {13*0.46}]
start_cell inpulse__ppcff_1
rails $w
wells $w

# ---- vertical bands ----
set ny1 0.235; set ny2 0.655     ;# nmos diffusion (W 0.42)
set py1 2.05; set py2 2.47     ;# pmos diffusion (W 0.42)
set gy1 0.105; set gy2 2.60     ;# poly end caps
set pclo 0.93; set pchi 1.60   ;# poly-contact rows (licon centres)

# ---- columns (centres) ----
# clock inverter: c0 power, k1 CLK gate, c1 CLKB
set c0 0.295; set k1 0.51; set c1 0.85
# master: c2 D, m1 pass (CLKB), c3 X, m2 split (n CLK / p CLKB), m3 fb gate Y, c4 power, m4 inv gate X, c5 Y
set c2 1.53; set m1 1.745; set c3 1.96; set m2 2.24; set m3 2.78; set c4 3.02; set m4 3.26; set c5 3.54
# slave: s1 pass (CLK), c6 Z, s2 split (n CLKB / p CLK), s3 fb gate Q, c7 power, s4 inv gate Z, c8 Q
set s1 3.80; set c6 4.06; set s2 4.34; set s3 4.88; set c7 5.12; set s4 5.36; set c8 5.64

proc sq {type x y} { r $type [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
# diffusion strips (from contact column a to contact column b)
proc ndiffstrip {a b} { r ndiff [expr {$a-0.125}] $::ny1 [expr {$b+0.125}] $::ny2 }
proc pdiffstrip {a b} { r pdiff [expr {$a-0.125}] $::py1 [expr {$b+0.125}] $::py2 }
ndiffstrip $c0 $c1
ndiffstrip $c2 $c8
pdiffstrip $c0 $c1
pdiffstrip $c3 $c5
pdiffstrip $c6 $c8

# poly column segment at centre x from y1 to y2
proc pcol {x y1 y2} { r poly [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }
# poly contact with pad; shift -1 left-aligned pad, 0 centred, 1 right-aligned; li 0.17 x 0.33
proc pcon {x y shift {lilo {}} {lihi {}}} {
    set cx [expr {$x + 0.06*$shift}]
    r poly [expr {$cx-0.135}] [expr {$y-0.165}] [expr {$cx+0.135}] [expr {$y+0.165}]
    sq polycont $cx $y
    if {$lilo eq ""} { set lilo [expr {$y-0.165}] }
    if {$lihi eq ""} { set lihi [expr {$y+0.165}] }
    r locali [expr {$cx-0.085}] $lilo [expr {$cx+0.085}] $lihi
    return $cx
}
# full gates
foreach x [list $k1 $m3 $m4 $s3 $s4] { pcol $x $gy1 $gy2 }
# pass gates rise to a jog that joins the pmos half of the split column
foreach {a b} [list $m1 $m2 $s1 $s2] {
    pcol $a $gy1 1.46
    r poly [expr {$a-0.075}] 1.31 [expr {$b+0.075}] 1.46
    pcol $b 1.31 $gy2
    pcol $b $gy1 1.095
}
# channels
foreach x [list $k1 $m1 $m2 $m3 $m4 $s1 $s2 $s3 $s4] {
    r scnfet [expr {$x-0.075}] $ny1 [expr {$x+0.075}] $ny2
}
foreach x [list $k1 $m2 $m3 $m4 $s2 $s3 $s4] {
    r scpfethvt [expr {$x-0.075}] $py1 [expr {$x+0.075}] $py2
}

# diffusion contacts: nmos at y 0.42, pmos at y 2.26 (li 0.33 tall)
set nyc 0.445; set pyc 2.26
foreach x [list $c0 $c1 $c2 $c3 $c4 $c5 $c6 $c7 $c8] {
    sq ndiffc $x $nyc
    if {$x == $::c0} continue
    r locali [expr {$x-0.085}] [expr {$nyc-0.165}] [expr {$x+0.085}] [expr {$nyc+0.165}]
}
foreach x [list $c0 $c1 $c3 $c4 $c5 $c6 $c7 $c8] {
    sq pdiffc $x $pyc
    r locali [expr {$x-0.085}] [expr {$pyc-0.165}] [expr {$x+0.085}] [expr {$pyc+0.165}]
}
# c0 nmos contact: li enclosure sideways, keeping the CLK pad's li clear
r locali [expr {$c0-0.165}] [expr {$nyc-0.085}] [expr {$c0+0.165}] [expr {$nyc+0.085}]
# power contacts to the li rails
foreach x [list $c0 $c4 $c7] {
    r locali [expr {$x-0.085}] 0 [expr {$x+0.085}] $nyc
    r locali [expr {$x-0.085}] $pyc [expr {$x+0.085}] 2.72
}
# n-p stripes on li: CLKB, X, Y, Z, Q
foreach x [list $c1 $c3 $c5 $c6 $c8] {
    r locali [expr {$x-0.085}] $nyc [expr {$x+0.085}] $pyc
}
# D: li from its contact up to the pin crossing (1.53, 1.87)
r locali [expr {$c2-0.085}] $nyc [expr {$c2+0.085}] 1.955

# ---- gate contacts ----
pcon $k1 $pclo 0 0.765 1.095          ;# CLK (pin at 0.51, 0.85)
pcon $k1 1.72 0                        ;# CLK to the slave band
set m2b [pcon $m2 $pclo 1]             ;# CLK (master feedback nmos)
set m2t [pcon $m2 $pchi 1 1.265]       ;# CLKB (pass + master feedback pmos)
set s2b [pcon $s2 $pclo 1 0.41]        ;# CLKB (slave feedback nmos)
set s2t [pcon $s2 $pchi 1 {} 2.31]     ;# CLK (pass + slave feedback pmos)
pcon $m3 $pclo 0                       ;# Y
set m4c [pcon $m4 $pchi -1 {} 1.885]   ;# X
pcon $s3 $pclo 0                       ;# Q
set s4c [pcon $s4 $pchi -1 {} 1.885]   ;# Z
# Y: li from the m3 contact to the Y stripe; Q: li from s3 to the Q stripe
r locali [expr {$m3-0.165}] 0.845 [expr {$c5+0.085}] 1.015
r locali [expr {$s3-0.165}] 0.845 [expr {$c8+0.085}] 1.015
# Q pin patch covering the crossing (5.61, 0.85)
r locali 5.525 0.765 [expr {$c8+0.085}] 1.015

# ---- met1 ----
# L row: CLK from the clock input to the master feedback nmos gate
sq viali $k1 0.865; sq viali $m2b 0.865
r metal1 [expr {$k1-0.145}] 0.75 [expr {$m2b+0.145}] 0.98
# H row: CLKB from the inverter output to the master pass/feedback pmos gate
sq viali $c1 1.35; sq viali $m2t 1.35
r metal1 [expr {$c1-0.145}] 1.235 [expr {$m2t+0.145}] 1.465
# B band: CLKB to the slave feedback nmos gate
sq viali $c1 0.495; sq viali $s2b 0.495
r metal1 [expr {$c1-0.145}] 0.38 [expr {$s2b+0.145}] 0.61
# T band: CLK to the slave pass/feedback pmos gate
sq viali $k1 1.72; sq viali $s2t 2.225
r metal1 [expr {$k1-0.145}] 1.605 [expr {$k1+0.145}] 2.34
r metal1 [expr {$k1-0.115}] 2.20 [expr {$s2t+0.145}] 2.34
r metal1 [expr {$s2t-0.145}] 2.11 [expr {$s2t+0.145}] 2.34
# X row (master) and Z row (slave)
sq viali $c3 1.80; sq viali $m4c 1.80
r metal1 [expr {$c3-0.145}] 1.685 [expr {$m4c+0.145}] 1.915
sq viali $c6 1.80; sq viali $s4c 1.80
r metal1 [expr {$c6-0.145}] 1.685 [expr {$s4c+0.145}] 1.915

# ---- pins ----
pin CLK locali [expr {$k1-0.085}] 0.765 [expr {$k1+0.085}] 1.095 5 input signal
pin D locali [expr {$c2-0.085}] 0.255 [expr {$c2+0.085}] 1.955 6 input signal
pin Q locali [expr {$c8-0.085}] 0.255 [expr {$c8+0.085}] 2.425 7 output signal
power_pins $w
std_props $w
finish_cell inpulse__ppcff_1 [file dirname [info script]]
quit -noprompt
