# inpulse__ppcff_1: 16-transistor PPCFF-style master-slave flip-flop, positive edge.
# Local clock inverter (CLK -> CLKB). Master: transmission gate D->X (open while CLK low),
# inverter X->Y, feedback Y->X = pmos pull-up (unclocked keeper) + nmos stack clocked by CLK.
# Slave: transmission gate Y->Z (open while CLK high), inverter Z->Q, feedback Q->Z = pmos
# keeper + nmos stack clocked by CLKB. 2 + 7 + 7 = 16 devices, all W 0.42 L 0.15.
# Drawn from scratch by coordinates (um), 13 sites.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w [expr {13*0.46}]
start_cell inpulse__ppcff_1
rails $w
wells $w

# ---- vertical bands ----
set ny1 0.235; set ny2 0.655   ;# nmos diffusion (W 0.42)
set py1 2.05;  set py2 2.47    ;# pmos diffusion (W 0.42)
set gy1 0.105; set gy2 2.60    ;# poly end caps (>= 0.105 from the row edge)
set pclo 0.93; set pchi 1.60   ;# poly-contact rows (licon centres)
set nyc 0.445; set pyc 2.26    ;# diffusion-contact rows

# ---- columns (centres) ----
# clock inverter: c0 power, k1 CLK, c1 CLKB
set c0 0.295; set k1 0.51; set c1 0.85
# master: c2 D, m1 split (n CLKB / p CLK), c3 X, m2 n-only CLK, m3 Y, c4 power, m4 X, c5 Y
set c2 1.37; set m1 1.71; set c3 2.05; set m2 2.265; set m3 2.685; set c4 2.925; set m4 3.165; set c5 3.445
# slave: s1 split (n CLK / p CLKB), c6 Z, s2 n-only CLKB, s3 Q, c7 power, s4 Z, c8 Q
set s1 3.785; set c6 4.125; set s2 4.405; set s3 4.945; set c7 5.185; set s4 5.425; set c8 5.705

proc sq {type x y} { r $type [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
proc ndiffstrip {a b} { r ndiff [expr {$a-0.125}] $::ny1 [expr {$b+0.125}] $::ny2 }
proc pdiffstrip {a b} { r pdiff [expr {$a-0.125}] $::py1 [expr {$b+0.125}] $::py2 }
ndiffstrip $c0 $c1
ndiffstrip $c2 $c8
pdiffstrip $c0 $c1
pdiffstrip $c2 $c8

proc pcol {x y1 y2} { r poly [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }
# poly contact with pad; shift -1 pad flush with the gate's right edge, 0 centred, 1 flush left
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
# split columns: nmos half to a contact, pmos half joined by a jog to the n-only gate beside it
foreach {a b} [list $m1 $m2 $s1 $s2] {
    pcol $a $gy1 1.095
    pcol $a 1.31 $gy2
    r poly [expr {$a-0.075}] 1.31 [expr {$b+0.075}] 1.46
    pcol $b $gy1 1.46
}
foreach x [list $k1 $m1 $m2 $m3 $m4 $s1 $s2 $s3 $s4] {
    r scnfet [expr {$x-0.075}] $ny1 [expr {$x+0.075}] $ny2
}
foreach x [list $k1 $m1 $m3 $m4 $s1 $s3 $s4] {
    r scpfethvt [expr {$x-0.075}] $py1 [expr {$x+0.075}] $py2
}

# diffusion contacts (li 0.33 tall; c0's nmos li sideways to keep the CLK pad clear)
foreach x [list $c0 $c1 $c2 $c3 $c4 $c5 $c6 $c7 $c8] {
    sq ndiffc $x $nyc
    sq pdiffc $x $pyc
    r locali [expr {$x-0.085}] [expr {$pyc-0.165}] [expr {$x+0.085}] [expr {$pyc+0.165}]
    if {$x == $c0} {
        r locali [expr {$x-0.165}] [expr {$nyc-0.085}] [expr {$x+0.165}] [expr {$nyc+0.085}]
    } else {
        r locali [expr {$x-0.085}] [expr {$nyc-0.165}] [expr {$x+0.085}] [expr {$nyc+0.165}]
    }
}
foreach x [list $c0 $c4 $c7] {
    r locali [expr {$x-0.085}] 0 [expr {$x+0.085}] $nyc
    r locali [expr {$x-0.085}] $pyc [expr {$x+0.085}] 2.72
}
# n-p stripes on li: CLKB, D, X, Y, Z, Q
foreach x [list $c1 $c2 $c3 $c5 $c6 $c8] {
    r locali [expr {$x-0.085}] $nyc [expr {$x+0.085}] $pyc
}
# D pin patch covering the crossing (1.19, 1.87)
r locali 1.105 1.785 [expr {$c2+0.085}] 1.955

# ---- gate contacts ----
pcon $k1 $pclo 0 0.765 1.615           ;# CLK input (pin crossing 0.51, 1.53)
pcon $m1 $pclo 0                       ;# CLKB: master pass nmos
pcon $m1 $pchi 0 1.265                 ;# CLK: master pass pmos + feedback nmos (jog to m2)
pcon $s1 $pclo 0 {} 1.435              ;# CLK: slave pass nmos
set s2c [pcon $s2 $pclo 1]             ;# CLKB: slave feedback nmos + pass pmos (jog to s1)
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
# L row: CLKB from the inverter output to both CLKB gate contacts
sq viali $c1 0.865; sq viali $m1 0.865; sq viali $s2c 0.865
r metal1 [expr {$c1-0.145}] 0.75 [expr {$s2c+0.145}] 0.98
# H row: CLK from the input to both CLK gate contacts
sq viali $k1 1.35; sq viali $m1 1.35; sq viali $s1 1.35
r metal1 [expr {$k1-0.145}] 1.235 [expr {$s1+0.145}] 1.465
# X row (master) and Z row (slave)
sq viali $c3 1.80; sq viali $m4c 1.80
r metal1 [expr {$c3-0.145}] 1.685 [expr {$m4c+0.145}] 1.915
sq viali $c6 1.80; sq viali $s4c 1.80
r metal1 [expr {$c6-0.145}] 1.685 [expr {$s4c+0.145}] 1.915

# ---- pins ----
pin CLK locali [expr {$k1-0.085}] 0.765 [expr {$k1+0.085}] 1.615 5 input signal
pin D locali [expr {$c2-0.085}] 0.28 [expr {$c2+0.085}] 2.425 6 input signal
pin Q locali [expr {$c8-0.085}] 0.28 [expr {$c8+0.085}] 2.425 7 output signal
power_pins $w
std_props $w
finish_cell inpulse__ppcff_1 [file dirname [info script]]
quit -noprompt
