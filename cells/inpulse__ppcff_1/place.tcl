# inpulse__ppcff_1: PPCFF (PowerPC 603 style) master-slave flip-flop, positive edge, 13 sites.
# Two static latches, each a transmission gate + inverter + clocked-inverter (C2MOS) feedback:
#   master: TG D->X open while CLK=0, inverter X->Y, C2MOS Y->X on while CLK=1;
#   slave:  TG Y->Z open while CLK=1, inverter Z->Q, C2MOS Q->Z on while CLK=0.
# 16 PPCFF devices (8 clocked) + a local CLK->CLKB inverter = 18, all W 0.42 L 0.15.
# Drawn from scratch by coordinates (um). Columns, left to right (n and p rows share them):
#   D strap | c0 D | g1 split | c1 X | g2 split | c2 (a/b) | g3 Y | c3 rail | g4 X | c4 Y
#   | g5 split | c5 Z | g6 split | c6 (c/e) | g7 Q | c7 rail | g8 Z | c8 Q | Q strap || k2 CLKB
#   | k1 CLK | k0 rail
# Split gates (n / p): g1 CLKB/CLK, g2 CLK/CLKB, g5 CLK/CLKB, g6 CLKB/CLK. A poly jog joins
# g1p-g2n (CLK) and g5p-g6n (CLKB); the other halves have their own contacts.
# met1: row L (y 0.93) CLKB, row M (1.35) CLK, row H (1.72) X (c1->g4) and Z (c5->g8).
# li1: Y (g3->c4) and Q (g7->c8) on a row at y 1.19; the n-p straps of D and Q run beside their
# contact columns (at the left edge, and in the diffusion break), so g1 and g8 sit at contacted pitch.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w [expr {13*0.46}]
start_cell inpulse__ppcff_1
rails $w
wells $w

# ---- vertical bands ----
set ny1 0.235; set ny2 0.655   ;# nmos diffusion (W 0.42)
set py1 2.05;  set py2 2.47    ;# pmos diffusion (W 0.42)
set gy1 0.105; set gy2 2.60    ;# poly end caps
set nyc 0.445; set pyc 2.26    ;# diffusion-contact rows
# licon rows: L (split n halves, 0.19 above ndiff), H (split p halves, 0.235 below pdiff),
# R (Y and Q gates, li row), X (X and Z gates, met1 row H); met1 rows L, M, X
set yL 0.93; set yH 1.73; set yR 1.19; set yX 1.72; set yM 1.35

# ---- columns (centres, um) ----
set c0 0.30;  set g1 0.515; set c1 0.855; set g2 1.20;  set g3 1.65;  set c3 1.865
set g4 2.08;  set c4 2.41;  set g5 2.75;  set c5 3.095; set g6 3.435; set g7 3.915
set c7 4.13;  set g8 4.345; set c8 4.56
set k2 5.08;  set k1 5.42;  set k0 5.635

proc sq {type x y} { r $type [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
proc vli {x y1 y2} { r locali [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2 }
proc pcol {x y1 y2} { r poly [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }

# ---- diffusion: flop strip c0..c8, clock inverter strip k2..k0 ----
foreach {a b} [list $c0 $c8 $k2 $k0] {
    r ndiff [expr {$a-0.125}] $ny1 [expr {$b+0.125}] $ny2
    r pdiff [expr {$a-0.125}] $py1 [expr {$b+0.125}] $py2
}
# contacts (c2 and c6 are internal stack nodes, uncontacted)
foreach x [list $k0 $k2 $c0 $c1 $c3 $c4 $c5 $c7 $c8] {
    sq ndiffc $x $nyc
    sq pdiffc $x $pyc
    if {$x != $c0 && $x != $c8} {
        vli $x [expr {$nyc-0.165}] [expr {$nyc+0.165}]
        vli $x [expr {$pyc-0.165}] [expr {$pyc+0.165}]
    }
}
# rails
foreach x [list $k0 $c3 $c7] {
    vli $x 0 $nyc
    vli $x $pyc 2.72
}
# n-p straps: CLKB, X, Y, Z, Q
foreach x [list $k2 $c1 $c4 $c5] { vli $x $nyc $pyc }
# D: strap at the left edge (the D pin), Q: strap in the diffusion break right of c8;
# flat li bars over the c0 and c8 contacts join them
set dx0 0.085; set qx0 [expr {$c8+0.095}]
r locali $dx0 0.28 [expr {$dx0+0.17}] 2.425
r locali $qx0 0.28 [expr {$qx0+0.17}] 2.425
foreach y [list $nyc $pyc] {
    r locali $dx0 [expr {$y-0.085}] [expr {$c0+0.165}] [expr {$y+0.085}]
    r locali [expr {$c8-0.165}] [expr {$y-0.085}] [expr {$qx0+0.17}] [expr {$y+0.085}]
}

# ---- poly ----
foreach x [list $k1 $g3 $g4 $g7 $g8] { pcol $x $gy1 $gy2 }
# split pair a,b: a lower half (own contact, row L) | a upper half + stepped jog + b lower half
# | b upper half (own contact, row H). The jog is high at a (clear of a's L pad) and low at b
# (clear of b's H pad); the two bars overlap by 0.105 in x.
foreach {a b} [list $g1 $g2 $g5 $g6] {
    pcol $a $gy1 1.065
    pcol $a 1.275 $gy2
    set xh [expr {$b - 0.29}]
    r poly [expr {$a-0.075}] 1.275 $xh 1.425
    r poly [expr {$xh-0.105}] 1.235 [expr {$b+0.075}] 1.385
    pcol $b $gy1 1.385
    pcol $b 1.595 $gy2
}
# fill the notches between the jog and the contact pads of the same net
r poly $g1 1.425 [expr {$g1+0.165}] 1.595
r poly [expr {$g6-0.135}] 1.095 $g6 1.235
foreach x [list $k1 $g1 $g2 $g3 $g4 $g5 $g6 $g7 $g8] {
    channel scnfet [expr {$x-0.075}] $ny1 [expr {$x+0.075}] $ny2
    channel scpfethvt [expr {$x-0.075}] $py1 [expr {$x+0.075}] $py2
}
# poly contact: pad (x0 y0 x1 y1 relative to the licon centre) and the licon
proc pcon {x y {pad {-0.135 -0.165 0.135 0.165}}} {
    lassign $pad a b c d
    r poly [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]
    sq polycont $x $y
}
set flat {-0.165 -0.135 0.165 0.135}   ;# 0.08 left and right, 0.05 above and below
pcon $k1 1.53           ;# CLK (input; its met1 via sits below, at row M)
pcon $g1 $yL $flat     ;# CLKB (master pass nmos)
pcon $g1 $yH $flat     ;# CLK (jog net: master pass pmos + feedback nmos)
pcon $g2 $yH $flat     ;# CLKB (master feedback pmos)
pcon $g5 $yL $flat     ;# CLK (slave pass nmos)
pcon $g6 $yL           ;# CLKB (jog net: slave pass pmos + feedback nmos)
pcon $g6 $yH $flat     ;# CLK (slave feedback pmos)
pcon $g3 $yR           ;# Y
pcon $g7 $yR           ;# Q
set g4c [expr {$g4-0.01}]; set g8c [expr {$g8-0.01}]
pcon $g4c $yX          ;# X
pcon $g8c $yX          ;# Z

# ---- li1 at the gates ----
r locali [expr {$k1-0.085}] 1.185 5.695 1.695   ;# CLK pin, covering the crossing (5.61, 1.53)
vli $g1 0.765 1.095; vli $g1 1.265 1.895
vli $g2 0.765 1.895
vli $g5 0.765 1.435
vli $g6 0.765 1.095; vli $g6 1.265 1.895
vli $g4c [expr {$yX-0.165}] [expr {$yX+0.165}]
vli $g8c [expr {$yX-0.165}] [expr {$yX+0.165}]
# Y and Q rows
r locali [expr {$g3-0.165}] [expr {$yR-0.085}] [expr {$c4+0.085}] [expr {$yR+0.085}]
r locali [expr {$g7-0.165}] [expr {$yR-0.085}] [expr {$qx0+0.17}] [expr {$yR+0.085}]

# ---- met1 ----
proc m1row {x1 x2 y} { r metal1 [expr {$x1-0.145}] [expr {$y-0.115}] [expr {$x2+0.145}] [expr {$y+0.115}] }
foreach x [list $k2 $g1 $g2 $g6] { sq viali $x $yL }
m1row $g1 $k2 $yL
foreach x [list $k1 $g1 $g5 $g6] { sq viali $x $yM }
m1row $g1 $k1 $yM
foreach x [list $c1 $g4c $c5 $g8c] { sq viali $x $yX }
m1row $c1 $g4c $yX
m1row $c5 $g8c $yX

# ---- pins ----
pin CLK locali [expr {$k1-0.085}] 1.445 [expr {$k1+0.085}] 1.615 5 input signal
pin D locali $dx0 0.28 [expr {$dx0+0.17}] 2.425 6 input signal
pin Q locali $qx0 0.28 [expr {$qx0+0.17}] 2.425 7 output signal
power_pins $w
std_props $w
finish_cell inpulse__ppcff_1 [file dirname [info script]]
quit -noprompt
