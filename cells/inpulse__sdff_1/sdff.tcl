# Shared layout of the mux-scan flip-flops inpulse__sdff_1 and inpulse__sdff_2 (Magic Tcl, um).
# Sourced by cells/inpulse__sdff_<drive>/place.tcl after `set drive 1|2`.
#
# Circuit (24 devices at drive 1, 26 at drive 2), Q <= SE ? SI : D at the rising CLK edge:
#   SE -> SEB and CLK -> CKB inverters; transmission-gate mux D/SI -> M (n gates SEB/SE, p gates SE/SEB);
#   master: transmission gate M -> X open while CLK is low, inverter X -> Y, clocked inverter
#   Y -> X closed while CLK is high; slave: transmission gate Y -> Z open while CLK is high,
#   clocked inverter Q -> Z closed while CLK is low; output inverter Z -> Q (2 fingers at drive 2).
#
# Five diffusion chains, left to right; every gate column except the two mux columns carries one
# signal on both its nmos and pmos half, so each needs one poly contact:
#   mux    [SI] g0 [M] g1 [D]                 g0: n SE / p SEB, g1: n SEB / p SE (SE jogs g0 -> g1)
#   inv    [SEB] SE [GND/PWR] CLK [CKB]
#   master n: M -CKB- X -Y- a -CLK- GND        p: PWR -CKB- b -Y- X -CLK- M
#   slave  n: Y -X- GND -CKB- e -Q- Z -CLK- Y  p: PWR -X- Y -CKB- Z -Q- f -CLK- PWR
#          (the first column is the master inverter X -> Y)
#   out    [GND/PWR] Z [Q] (drive 2: [GND/PWR] Z [Q] Z [GND/PWR])
# Routing: li stripes and rows, met1 on five horizontal tracks between the rails:
#   T0 y 0.495 (M then Y), T1 0.935 (SEB then CLK), T2 1.305 (CKB), T3 1.73 (SEB, Y then Q), T4 2.225 (M).
source [file join [file dirname [info script]] .. .. flow draw.tcl]

set cell inpulse__sdff_$drive
set w [expr {$drive == 1 ? 20*0.46 : 21*0.46}]
start_cell $cell
rails $w
wells $w

# ---- vertical bands (um) ----
set ny1 0.235; set ny2 0.655     ;# nmos diffusion, W 0.42
set py1 2.05;  set py2 2.47      ;# pmos diffusion, W 0.42
set oy2 0.885; set oy1 1.49      ;# output stage: nmos W 0.65, pmos W 0.98
set nyc 0.445; set pyc 2.26      ;# diffusion-contact rows
set gy1 0.105; set gy2 2.60      ;# poly ends
set L 0.935; set M 1.305; set H 1.73   ;# poly-contact rows (licon centres)
set T0 0.495; set T1 0.935; set T2 1.305; set T3 1.73; set T4 2.225   ;# met1 tracks (mcon centres)

# ---- columns (centres, um) ----
# mux
set xs 0.39; set g0 0.73; set xm 1.13; set g1 1.53; set xd 1.87
# SE and CLK inverters
set a0 2.39; set ag0 2.605; set a1 2.82; set ag1 3.035; set a2 3.375
# master
set m0 3.895; set mg0 4.11; set m1 4.325; set mg1 4.54; set m2 4.88; set mg2 5.095; set m3 5.31
# slave and master inverter
set l0 5.83; set lg0 6.045; set l1 6.26; set lg1 6.60; set l2 6.84; set lg2 7.08; set l3 7.42; set lg3 7.635; set l4 7.85
# output stage
set k0 8.37; set kg0 8.585; set k1 8.80; set kg1 9.015; set k2 9.23

# ---- primitives ----
proc sq {type x y} { r $type [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
proc li {x0 y0 x1 y1} { r locali $x0 $y0 $x1 $y1 }
proc m1 {x0 y0 x1 y1} { r metal1 $x0 $y0 $x1 $y1 }
# vertical li on a column
proc lcol {x y0 y1} { li [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1 }
# diffusion contacts; li default covers the contact only
proc ncon {x {y0 0.28} {y1 0.61}} { sq ndiffc $x $::nyc; lcol $x $y0 $y1 }
proc pcon {x {y0 2.095} {y1 2.425}} { sq pdiffc $x $::pyc; lcol $x $y0 $y1 }
proc gnd {x} { ncon $x 0 0.61 }
proc pwr {x} { pcon $x 2.095 2.72 }
# poly column
proc pcol {x y0 y1} { r poly [expr {$x-0.075}] $y0 [expr {$x+0.075}] $y1 }
# poly contact: licon centred at (x,y), poly 0.27 x 0.33, li 0.17 x 0.33
proc pad {x y} {
    r poly [expr {$x-0.135}] [expr {$y-0.165}] [expr {$x+0.135}] [expr {$y+0.165}]
    sq polycont $x $y
    li [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
# mcon with its met1 landing (0.29 x 0.23)
proc via {x y} {
    sq viali $x $y
    m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# horizontal met1 track between two via centres
proc track {y xa xb} { m1 [expr {$xa-0.145}] [expr {$y-0.115}] [expr {$xb+0.145}] [expr {$y+0.115}] }
# diffusion strips of a chain (first and last contact centres)
proc nstrip {a b {top 0.655}} { r ndiff [expr {$a-0.125}] $::ny1 [expr {$b+0.125}] $top }
proc pstrip {a b {bot 2.05}} { r pdiff [expr {$a-0.125}] $bot [expr {$b+0.125}] $::py2 }
proc nch {x {top 0.655}} { channel scnfet [expr {$x-0.075}] $::ny1 [expr {$x+0.075}] $top }
proc pch {x {bot 2.05}} { channel scpfethvt [expr {$x-0.075}] $bot [expr {$x+0.075}] $::py2 }

# ---- diffusion ----
nstrip $xs $xd; pstrip $xs $xd
nstrip $a0 $a2; pstrip $a0 $a2
nstrip $m0 $m3; pstrip $m0 $m3
nstrip $l0 $l4; pstrip $l0 $l4
set klast [expr {$drive == 1 ? $k1 : $k2}]
nstrip $k0 $klast $oy2; pstrip $k0 $klast $oy1

# ---- gates ----
# full columns
foreach x [list $ag0 $ag1 $mg0 $mg1 $mg2 $lg0 $lg1 $lg2 $lg3] { pcol $x $gy1 $gy2 }
set zgates [expr {$drive == 1 ? [list $kg0] : [list $kg0 $kg1]}]
foreach x $zgates { pcol $x $gy1 $gy2 }
# mux: g0 bottom (SE) jogs to g1 top (SE); g0 top and g1 bottom are SEB, each with its own contact
pcol $g0 $gy1 1.355                            ;# g0 n half (SE)
r poly [expr {$g0-0.075}] 1.205 [expr {$g0+0.475}] 1.355   ;# low bar
r poly [expr {$g0+0.325}] 1.205 [expr {$g0+0.475}] 1.46    ;# step
r poly [expr {$g0+0.325}] 1.31 [expr {$g1+0.075}] 1.46     ;# high bar
pcol $g1 1.31 $gy2                             ;# g1 p half (SE)
r poly [expr {$g1-0.135}] 1.31 $g1 1.565      ;# fills the notch under the SE pad
pcol $g0 1.565 $gy2                            ;# g0 p half (SEB)
pcol $g1 $gy1 1.10                             ;# g1 n half (SEB)
# SE bar from g1 to the SE inverter gate
r poly $g1 1.60 $ag0 1.75
# channels
foreach x [list $g0 $g1 $ag0 $ag1 $mg0 $mg1 $mg2 $lg0 $lg1 $lg2 $lg3] { nch $x; pch $x }
foreach x $zgates { nch $x $oy2; pch $x $oy1 }

# ---- poly contacts ----
pad $g0 $H                     ;# SEB (mux p half of g0)
pad $g1 $L                     ;# SEB (mux n half of g1)
pad $g1 $H                     ;# SE  (pin)
pad $ag1 0.945                 ;# CLK (pin)
pad [expr {$mg0-0.05}] $H      ;# CKB
pad $mg1 $H                    ;# Y
pad [expr {$mg2+0.125}] 0.945  ;# CLK
pad [expr {$lg0-0.125}] $H     ;# X
pad $lg1 $M                    ;# CKB
pad $lg2 $M                    ;# Q
pad [expr {$lg3+0.125}] 0.945  ;# CLK
pad [expr {$kg0-0.125}] 1.165  ;# Z
if {$drive == 2} { r poly $kg0 1.09 $kg1 1.24 }   ;# second Z finger

# ---- diffusion contacts and li ----
# mux: SI, M and D stripes
ncon $xs 0.28 2.425; pcon $xs
ncon $xm 0.28 2.425; pcon $xm
ncon $xd 0.28 2.425; pcon $xd
li 0.085 1.105 [expr {$xs+0.085}] 1.275          ;# SI pin patch over the crossing (0.17, 1.19)
li [expr {$g1-0.085}] 1.445 [expr {$g1+0.085}] 1.895   ;# SE pad reaches the crossing (1.53, 1.53)
# inverters: SEB stripe, power, CKB stripe
ncon $a0 0.28 2.425; pcon $a0
gnd $a1; pwr $a1
ncon $a2 0.28 2.425; pcon $a2
li [expr {$ag1-0.23}] 1.105 [expr {$ag1+0.085}] 1.275  ;# CLK pin patch over the crossing (2.89, 1.19)
li [expr {$ag1-0.085}] 1.0 [expr {$ag1+0.085}] 1.275
li [expr {$a2-0.085}] 1.645 [expr {$mg0-0.05}] 1.815   ;# CKB row to the master's CKB gate
# master
ncon $m0; pwr $m0
ncon $m1 0.28 1.02
pcon $m2 0.85 2.425
li [expr {$m1-0.085}] 0.85 [expr {$m2+0.085}] 1.02     ;# X: n contact to p contact
li [expr {$m2-0.085}] 1.645 [expr {$lg0-0.125}] 1.815  ;# X row to the master inverter gate
gnd $m3; pcon $m3
# slave
ncon $l0 0.28 1.02; pwr $l0
gnd $l1; pcon $l1 0.85 2.425
li [expr {$l0-0.085}] 0.85 [expr {$l1+0.085}] 1.02     ;# Y: inverter n drain to p drain
pcon $l2 1.645 2.425
ncon $l3 0.28 1.815
li [expr {$l2-0.085}] 1.645 [expr {$kg0-0.04}] 1.815   ;# Z row: slave p, slave n, output gate
li [expr {$kg0-0.21}] 1.0 [expr {$kg0-0.04}] 1.815
ncon $l4; pwr $l4
# output stage
gnd $k0; pwr $k0
sq ndiffc $k1 0.38; sq ndiffc $k1 0.72; li [expr {$k1-0.165}] 0.295 [expr {$k1+0.165}] 0.465; pcon $k1 0.28 2.425; sq pdiffc $k1 1.92
li [expr {$k1-0.085}] 1.105 9.095 1.275            ;# Q pin patch over the crossing (9.01, 1.19)
if {$drive == 2} {
    sq ndiffc $k2 0.38; sq ndiffc $k2 0.72
    pwr $k2; sq pdiffc $k2 1.92
    lcol $k2 0 0.885; lcol $k2 1.755 2.72
}

# ---- met1 ----
# M: stripe to the master on T0 (n side) and T4 (p side)
via $xm $T0; via $m0 $T0; track $T0 $xm $m0
via $xm $T4; via $m3 $T4; track $T4 $xm $m3
# SEB: inverter stripe -> g1 n half (T1) -> g0 p half (T3)
via $a0 $T1; via $g1 $T1; track $T1 0.95 $a0
via $g0 $T3; m1 [expr {$g0-0.145}] 1.615 1.02 1.845
m1 0.88 0.82 1.02 1.845
# CLK: input gate -> master feedback gate -> slave transmission gate (T1)
via $ag1 $T1; via [expr {$mg2+0.125}] $T1; via [expr {$lg3+0.125}] $T1
track $T1 $ag1 [expr {$lg3+0.125}]
# CKB: inverter stripe -> slave feedback gate (T2)
via $a2 $T2; via $lg1 $T2; track $T2 $a2 $lg1
# Y: master feedback gate -> slave inverter p drain (T3), inverter n drain -> slave gate (T0)
via $mg1 $T3; via $l1 $T3; track $T3 $mg1 $l1
via $l0 $T0; via $l4 $T0; track $T0 $l0 $l4
# Q: slave feedback gate -> output stripe (T2 up to T3)
via $lg2 $T2; m1 [expr {$lg2-0.07}] $T2 [expr {$lg2+0.07}] $T3
via $k1 $T3; track $T3 $lg2 $k1

# ---- pins ----
pin SI locali [expr {$xs-0.085}] 0.28 [expr {$xs+0.085}] 2.425 5 input signal
pin D locali [expr {$xd-0.085}] 0.28 [expr {$xd+0.085}] 2.425 6 input signal
pin SE locali [expr {$g1-0.085}] 1.445 [expr {$g1+0.085}] 1.895 7 input signal
pin CLK locali [expr {$ag1-0.085}] 0.77 [expr {$ag1+0.085}] 1.275 8 input signal
pin Q locali [expr {$k1-0.085}] 0.28 [expr {$k1+0.085}] 2.425 9 output signal
power_pins $w
std_props $w
finish_cell $cell $outdir
