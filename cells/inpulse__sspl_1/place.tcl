# inpulse__sspl_1: scan pulsed latch (lab 9 reference), drawn from scratch.
# Q takes (SE ? SI : D) while the pulse CKP is high; it holds while CKP is low.
#
# Circuit (15 devices, see inpulse__sspl_1.cdl):
#   SEB inverter; an nfet pass mux M = SE ? SI : D (pass nfets gated by SE and SEB) with a pfet
#   keeper VPWR->M gated by MB that restores the high level the nfets cannot pass; the inverter
#   MB = !M; and an SSASPL core whose two pull-down stacks are QB-CKP-X1-M-VGND and
#   Q-CKP-X2-MB-VGND (the clock nfet sits next to the output, each side has its own foot),
#   with the two cross-coupled inverters holding Q and QB.
#
# nmos, left to right:
#   pass strip (W 0.65):  D |SEB| M |SE| SI
#   main strip (W 0.65):  SEB |SE| VGND |M| X1 |CKP| QB |(Q)| VGND |(QB)| Q |CKP| X2 |MB| VGND |M| MB
# pmos (W 0.42, pfet_01v8_hvt):
#   SEB |SE| VPWR          above the SEB inverter nfet (shared SE gate)
#   QB |(Q)| VPWR |(QB)| Q above the latch nfets
#   M |MB| VPWR |M| MB     keeper (gate shared with the MB pull-down nfet) and the MB inverter
# Pads: L level (licon y 1.09..1.26) and H level (licon y 1.63..1.80).
# li1: SEB bar at L, QB bar at H, Q bar at L, MB bar at H; met1: M (left to the pull-down, the
# keeper and the inverter along the top track) and CKP (joins the two clock gates).
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 5.98
set name inpulse__sspl_1
start_cell $name
rails $w
wells $w

# ---------------- diffusion
r ndiffusion 0.17 0.235 1.26 0.885      ;# pass strip (W 0.65)
r ndiffusion 1.53 0.24 5.64 0.89        ;# main strip, 0.24 to 0.89: the derived nsdm stays
                                        ;# inside the template's 1.015 band (nsdm.1 beside any cell)
r pdiffusion 1.53 2.05 2.20 2.47        ;# SEB inverter pfet
r pdiffusion 2.90 2.05 4.25 2.47        ;# latch pfets
r pdiffusion 4.55 2.05 5.64 2.47        ;# keeper + MB inverter pfets

# ---------------- poly
# pass strip gates (nmos only)
r poly 0.43 0.105 0.58 1.34             ;# A: SEB (pass D)
r poly 0.37 1.01 0.64 1.34              ;#   pad L
r poly 0.85 0.105 1.00 1.88             ;# B: SE (pass SI)
r poly 0.79 1.55 1.06 1.88              ;#   pad H
r poly 1.00 1.64 1.94 1.79              ;# SE bar to the SEB inverter gate
# main strip
r poly 1.79 0.11 1.94 2.60              ;# C: SE (SEB inverter)
r poly 2.21 0.11 2.36 1.34              ;# pull-down M
r poly 2.15 1.01 2.42 1.34              ;#   pad L
r poly 2.74 0.11 2.89 1.88              ;# CKP (QB side)
r poly 2.55 1.55 2.89 1.88              ;#   pad H, offset left
r poly 3.29 0.11 3.44 2.60              ;# gate Q (QB side latch inverter)
r poly 3.23 1.01 3.50 1.34              ;#   pad L
r poly 3.71 0.11 3.86 2.60              ;# gate QB (Q side latch inverter)
r poly 3.65 1.55 3.92 1.88              ;#   pad H
r poly 4.26 0.11 4.41 1.34              ;# CKP (Q side)
r poly 4.26 1.01 4.60 1.34              ;#   pad L, offset right
r poly 4.81 0.11 4.96 2.60              ;# MB: pull-down and keeper
r poly 4.75 1.55 5.02 1.88              ;#   pad H
r poly 5.23 0.11 5.38 2.60              ;# M: MB inverter
r poly 5.17 1.01 5.44 1.34              ;#   pad L

# ---------------- channels
foreach x {0.43 0.85} { channel scnfet $x 0.235 [expr {$x+0.15}] 0.885 }
foreach x {1.79 2.21 2.74 3.29 3.71 4.26 4.81 5.23} { channel scnfet $x 0.24 [expr {$x+0.15}] 0.89 }
foreach x {1.79 3.29 3.71 4.81 5.23} { channel scpfethvt $x 2.05 [expr {$x+0.15}] 2.47 }

# ---------------- diffusion contacts
foreach x {0.21 0.63 1.05} { r ndiffc $x 0.36 [expr {$x+0.17}] 0.53 }
# QB and Q get two contacts; the others one (their li stays low, away from the pads)
foreach x {2.94 4.04} {
    r ndiffc $x 0.335 [expr {$x+0.17}] 0.505
    r ndiffc $x 0.675 [expr {$x+0.17}] 0.845
}
foreach x {1.57 1.99 3.49 5.01 5.43} { r ndiffc $x 0.335 [expr {$x+0.17}] 0.505 }
foreach x {1.57 1.99 2.94 3.49 4.04 4.59 5.01 5.43} { r pdiffc $x 2.175 [expr {$x+0.17}] 2.345 }

# ---------------- poly contacts
r polycont 0.42 1.09 0.59 1.26          ;# SEB (A)
r polycont 0.84 1.63 1.01 1.80          ;# SE (B)
r polycont 2.20 1.09 2.37 1.26          ;# M (pull-down)
r polycont 2.60 1.63 2.77 1.80          ;# CKP
r polycont 3.28 1.09 3.45 1.26          ;# gate Q
r polycont 3.70 1.63 3.87 1.80          ;# gate QB
r polycont 4.38 1.09 4.55 1.26          ;# CKP
r polycont 4.80 1.63 4.97 1.80          ;# MB
r polycont 5.22 1.09 5.39 1.26          ;# M (inverter)

# ---------------- li1
r locali 0.085 0.28 0.38 0.61           ;# D
r locali 0.63 0.28 0.80 0.61            ;# M (pass strip)
r locali 1.05 0.28 1.275 0.61           ;# SI
r locali 0.34 1.09 1.74 1.26            ;# SEB bar (L)
r locali 1.57 0.255 1.74 2.425           ;# SEB column
r locali 0.765 1.55 1.01 1.955          ;# SE pad / pin
r locali 1.91 -0.085 2.24 0.505          ;# VGND
r locali 1.99 2.095 2.16 2.805          ;# VPWR
r locali 2.20 1.01 2.37 1.34            ;# M pad (pull-down)
r locali 2.60 1.55 2.77 1.88            ;# CKP pad
r locali 2.94 0.255 3.11 2.425           ;# QB column
r locali 2.805 0.425 3.11 0.595         ;#   QB pin widening
r locali 2.94 1.63 3.87 1.80            ;# QB bar (H)
r locali 3.70 1.55 3.87 1.88            ;# gate QB pad
r locali 3.28 1.01 4.21 1.34            ;# Q bar (L) with the gate Q pad
r locali 3.41 -0.085 3.74 0.505          ;# VGND (latch)
r locali 3.49 2.095 3.66 2.805          ;# VPWR (latch)
r locali 4.04 0.255 4.21 2.425           ;# Q column
r locali 4.38 1.01 4.675 1.34           ;# CKP pad / pin
r locali 4.59 2.095 4.76 2.425          ;# keeper M
r locali 4.80 1.55 4.97 1.88            ;# MB pad
r locali 4.80 1.63 5.73 1.80            ;# MB bar (H)
r locali 4.93 -0.085 5.26 0.505          ;# VGND (right)
r locali 5.01 2.095 5.18 2.805          ;# VPWR (right)
r locali 5.22 1.01 5.39 1.34            ;# M pad (inverter)
r locali 5.43 0.255 5.73 0.585            ;# MB nmos
r locali 5.56 0.255 5.73 2.425           ;# MB column
r locali 5.43 2.095 5.73 2.425          ;# MB pmos

# ---------------- mcon + met1
# M: pass strip -> up -> top track; pull-down pad, keeper, inverter pad
r viali 0.63 0.41 0.80 0.58
r metal1 0.57 0.38 0.86 1.43
r metal1 0.57 1.20 1.50 1.43
r metal1 1.27 1.20 1.50 2.34
r metal1 1.27 2.11 5.45 2.34
r viali 2.20 1.09 2.37 1.26
r metal1 2.14 1.06 2.43 2.34
r viali 4.59 2.14 4.76 2.31
r viali 5.22 1.09 5.39 1.26
r metal1 5.16 1.06 5.45 2.34
# CKP: QB-side pad -> H track -> Q-side pad (its mcon sits on the pin's track crossing)
r viali 2.60 1.63 2.77 1.80
r metal1 2.57 1.57 4.705 1.86
r viali 4.505 1.105 4.675 1.275
r metal1 4.475 1.045 4.705 1.86

# ---------------- pins (li1, each covering a met1 track crossing)
pin D locali 0.085 0.28 0.38 0.61 5 input signal
pin SI locali 1.05 0.28 1.275 0.61 6 input signal
pin SE locali 0.765 1.55 1.01 1.955 7 input signal
pin CKP locali 4.38 1.01 4.675 1.34 8 input clock
pin Q locali 3.28 1.01 4.21 1.34 9 output signal
pin QB locali 2.805 0.425 3.11 0.595 10 output signal
power_pins $w
std_props $w
finish_cell $name [file dirname [info script]]
quit -noprompt
