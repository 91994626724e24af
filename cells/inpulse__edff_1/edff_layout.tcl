# Shared layout of the enable flip-flops inpulse__edff_1 / inpulse__edff_2 (Magic Tcl, um).
# Sourced by cells/inpulse__edff_<n>/place.tcl after flow/draw.tcl; call edff_draw NAME DRIVE DIR.
#
# Circuit (24 devices at drive 1, 26 at drive 2): DE inverter (DE -> DEB), CLK inverter
# (CLK -> CLKB), 2:1 mux of transmission gates (D -> M while DE = 1, Q -> M while DE = 0),
# master: transmission gate M -> X open while CLK = 0, inverter X -> Y, clocked inverter Y -> X
# on while CLK = 1; slave: transmission gate Y -> Z open while CLK = 1, output inverter Z -> Q,
# clocked inverter Q -> Z on while CLK = 0.  Q takes D (DE = 1) or keeps Q (DE = 0) at the
# rising CLK edge.  No ratioed fights: every feedback path is clocked off while it is written.
#
# Floor plan, left to right (n row / p row share every column):
#   mux   Q' | split DEB/DE | M | split DE/DEB | D            (Q' is Q, fed back on met1)
#   gap
#   DEB | DE | rails | CLK | CLKB                               (the two local inverters)
#   gap
#   M | split CLKB/CLK | X | split CLK/CLKB | (a) | Y | rails | X | Y | split CLK/CLKB | Z |
#     split CLKB/CLK | (c) | Q | rails | Z | Q  [| Z | rails]   (master, slave, output stage)
# "split n/p" columns carry different gate signals on the nmos and the pmos half. Each adjacent
# pair of split columns is a crossing: one signal joins the two halves with a stepped poly bar
# under the middle contact's li1, the other reaches both halves through poly contacts and met1.
# met1 tracks (y): 0.50 Q, 0.93 CLK (DEB in the mux), 1.30 X / Z, 1.745 CLKB (DEB in the mux),
# 2.225 M. Pins sit on li1 over a free met1 track crossing: D (1.87,1.19) DE (2.55,1.53)
# CLK (2.89,1.53) Q (8.33,1.87).
# Width: 19 sites (drive 1), 20 sites (drive 2). The split pairs are 0.68 apart: the bar's step
# clears the other signal's pads diagonally (0.10 x 0.185, 0.21 Euclidean, as both decks measure).

# y bands
set ::NY1 0.235; set ::NY2 0.655; set ::PY1 2.065; set ::PY2 2.485
set ::NY2W 0.885; set ::PY1W 1.485
set ::GY1 0.105; set ::GY2 2.615
set ::NC 0.445; set ::PC 2.275
set ::PADL 0.93; set ::PADH 1.745
set ::T1 0.50; set ::T2 0.93; set ::T3 1.30; set ::T4 1.745; set ::T5 2.225

proc sq {type x y {h 0.085}} { r $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# li1 vertical strip at x
proc livert {x y1 y2} { r locali [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2 }
# diffusion contacts (n at NC, p at PC) with li1 over them
proc ncon {x} { sq ndiffc $x $::NC; livert $x 0.28 0.61 }
proc pcon {x} { sq pdiffc $x $::PC; livert $x 2.11 2.44 }
# n and p contact joined by li1
proc stripe {x} { ncon $x; pcon $x; livert $x 0.28 2.44 }
# contacts tied to both rails
proc rails_col {x} { ncon $x; pcon $x; livert $x 0 0.61; livert $x 2.11 2.72 }
# full-height gate poly
proc gate {x} { r poly [expr {$x-0.075}] $::GY1 [expr {$x+0.075}] $::GY2 }
proc gpoly {x y1 y2} { r poly [expr {$x-0.075}] $y1 [expr {$x+0.075}] $y2 }
# poly contact: 0.33 x 0.27 poly pad, 0.17 licon, 0.17 x 0.34 li1; dx moves the pad off the gate
proc pad {x y {dx 0}} {
    set c [expr {$x+$dx}]
    r poly [expr {$c-0.165}] [expr {$y-0.135}] [expr {$c+0.165}] [expr {$y+0.135}]
    sq polycont $c $y
    r locali [expr {$c-0.085}] [expr {$y-0.17}] [expr {$c+0.085}] [expr {$y+0.17}]
    return $c
}
# narrow poly contact: 0.27 x 0.33 poly pad (enclosure 0.05 sideways, 0.08 up and down)
proc npad {x y {dx 0}} {
    set c [expr {$x+$dx}]
    r poly [expr {$c-0.135}] [expr {$y-0.165}] [expr {$c+0.135}] [expr {$y+0.165}]
    sq polycont $c $y
    r locali [expr {$c-0.085}] [expr {$y-0.165}] [expr {$c+0.085}] [expr {$y+0.165}]
    return $c
}
# li1 -> met1 via with a 0.29 x 0.23 met1 pad
proc via {x y} {
    sq viali $x $y
    r metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
}
# the same with the met1 pad upright (0.23 x 0.29), for vias on vertical met1
proc via_v {x y} {
    sq viali $x $y
    r metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
proc htrack {x1 x2 y} { r metal1 [expr {$x1-0.145}] [expr {$y-0.115}] [expr {$x2+0.145}] [expr {$y+0.115}] }
proc vtrack {x y1 y2} { r metal1 [expr {$x-0.115}] [expr {$y1-0.115}] [expr {$x+0.115}] [expr {$y2+0.115}] }

# a crossing pair of split columns xl, xr (xr - xl = 0.68, the middle contact at the centre).
# The bar net joins the upper half of xl to the lower half of xr; the other net has a pad on the
# lower half of xl (L row) and on the upper half of xr (H row).
proc split_pair {xl xr} {
    set xm [expr {($xl+$xr)/2.0}]
    gpoly $xl $::GY1 1.065                     ;# xl lower (other net, ends in its L pad)
    gpoly $xl 1.275 $::GY2                     ;# xl upper (bar net)
    gpoly $xr $::GY1 1.40                      ;# xr lower (bar net)
    gpoly $xr 1.61 $::GY2                      ;# xr upper (other net, starts at its H pad)
    r poly [expr {$xl-0.075}] 1.275 [expr {$xm+0.075}] 1.425  ;# bar, stepped at the middle contact
    r poly [expr {$xm-0.075}] 1.25 [expr {$xr+0.075}] 1.40
}

proc edff_draw {name drive dir} {
    set w [expr {$drive == 1 ? 19*0.46 : 20*0.46}]
    start_cell $name
    rails $w
    wells $w

    # ---------------- x positions ----------------
    # mux
    set xQp 0.33; set xSa 0.67; set xMm 1.01; set xSb 1.35; set xD 1.69
    # DE and CLK inverters
    set xDEB 2.21; set xDE 2.46; set xRa 2.73; set xCK 3.00; set xCKB 3.25
    # master, slave, output
    set xM 3.77; set xSm1 4.08; set xX 4.42; set xSm2 4.76; set xGY 5.27; set xR1 5.50
    set xGX 5.73; set xY 6.07; set xSs1 6.47; set xZ 6.81; set xSs2 7.15; set xGQ 7.60
    set xR2 7.90; set xGZ 8.20; set xQ 8.45; set xGZ2 8.665; set xR3 8.88
    set xend [expr {$drive == 1 ? $xQ : $xR3}]
    set xstep [expr {$xGZ - 0.325}]

    # ---------------- diffusion ----------------
    foreach {a b} [list $xQp $xD $xDEB $xCKB $xM $xend] {
        r ndiff [expr {$a-0.125}] $::NY1 [expr {$b+0.125}] $::NY2
        r pdiff [expr {$a-0.125}] $::PY1 [expr {$b+0.125}] $::PY2
    }
    # wide output stage (n 0.65, p 1.0)
    r ndiff $xstep $::NY1 [expr {$xend+0.125}] $::NY2W
    r pdiff $xstep $::PY1W [expr {$xend+0.125}] $::PY2

    # ---------------- poly ----------------
    # mux: split pair (bar = DE: s_a upper, s_b lower; DEB pads s_a L, s_b H)
    split_pair $xSa $xSb
    # inverters
    gate $xDE; gate $xCK
    # DE bar from the DE inverter gate to the mux (under the DEB and D li1)
    r poly [expr {$xSb-0.075}] 0.76 [expr {$xDE+0.075}] 0.91
    # master pair (bar = CLK: sm1 upper, sm2 lower; CLKB pads sm1 L, sm2 H)
    split_pair $xSm1 $xSm2
    gate $xGY; gate $xGX
    # slave pair (bar = CLKB: ss1 upper, ss2 lower; CLK pads ss1 L, ss2 H)
    split_pair $xSs1 $xSs2
    gate $xGQ; gate $xGZ
    if {$drive == 2} {
        gate $xGZ2
        r poly [expr {$xGZ-0.075}] 1.085 [expr {$xGZ2+0.075}] 1.235
    }

    # channels
    foreach x [list $xSa $xSb $xDE $xCK $xSm1 $xSm2 $xGY $xGX $xSs1 $xSs2 $xGQ] {
        channel scnfet [expr {$x-0.075}] $::NY1 [expr {$x+0.075}] $::NY2
        channel scpfethvt [expr {$x-0.075}] $::PY1 [expr {$x+0.075}] $::PY2
    }
    set zs [list $xGZ]
    if {$drive == 2} { lappend zs $xGZ2 }
    foreach x $zs {
        channel scnfet [expr {$x-0.075}] $::NY1 [expr {$x+0.075}] $::NY2W
        channel scpfethvt [expr {$x-0.075}] $::PY1W [expr {$x+0.075}] $::PY2
    }

    # ---------------- diffusion contacts and li1 ----------------
    stripe $xQp; stripe $xMm; stripe $xD
    stripe $xDEB; rails_col $xRa; stripe $xCKB
    stripe $xX; rails_col $xR1; stripe $xY; stripe $xZ; rails_col $xR2
    # M: the middle of its stripe steps 0.03 left, away from the sm1 contact's li1
    ncon $xM; pcon $xM
    livert [expr {$xM-0.03}] 0.28 2.44
    # output node(s) in the wide stage: 2 n and 3 p contacts
    sq ndiffc $xQ $::NC
    foreach y {1.655 1.995} { sq pdiffc $xQ $y }
    livert $xQ 0.28 2.465
    if {$drive == 2} {
        sq ndiffc $xR3 $::NC
        foreach y {1.655 1.995} { sq pdiffc $xR3 $y }
        livert $xR3 0 0.61
        livert $xR3 1.49 2.72
    }

    # ---------------- gate contacts ----------------
    # mux: DEB on s_a lower (L) and s_b upper (H)
    pad $xSa $::PADL
    pad $xSb $::PADH
    # DE inverter input (pin), offset right; CLK inverter input (pin), offset left
    set cDE [pad $xDE 1.60 0.09]
    set cCK [pad $xCK 0.95 -0.09]
    r locali [expr {$cCK-0.105}] 0.78 [expr {$cCK+0.085}] 1.615
    # master: CLKB on sm1 lower (L, li1 up to the CLKB track), CLK on sm2 lower (L), CLKB on sm2 upper (H)
    pad $xSm1 $::PADL
    livert $xSm1 0.76 1.83
    set cSm2 [npad $xSm2 $::PADL 0.06]
    pad $xSm2 $::PADH
    # master: Y (H, joined to the Y stripe along the H row), X (at the X track)
    npad $xGY $::PADH
    pad $xGX $::T3
    # slave: CLK on ss1 lower (L), CLKB on ss1 upper (H), CLK on ss2 upper (H, li1 down to the CLK track)
    pad $xSs1 $::PADL
    set cSs1 [npad $xSs1 $::PADH -0.06]
    pad $xSs2 $::PADH
    livert $xSs2 0.845 1.83
    # slave feedback Q (L) and output inverter Z (offset left, between the wide diffusions)
    npad $xGQ $::PADL
    set cZ [pad $xGZ 1.16 -0.09]
    r locali [expr {$cZ-0.085}] 0.995 [expr {$cZ+0.085}] 1.385

    # ---------------- li1 routing ----------------
    # Y: Y stripe to the master feedback gate (H row)
    r locali [expr {$xGY-0.085}] [expr {$::PADH-0.085}] [expr {$xY+0.085}] [expr {$::PADH+0.085}]
    # DEB: jog left of the DEB stripe for its via
    r locali [expr {$xDEB-0.235}] [expr {$::T4-0.085}] [expr {$xDEB+0.085}] [expr {$::T4+0.085}]
    # CLKB: jog right of the CLKB stripe for its via
    r locali [expr {$xCKB-0.085}] [expr {$::T4-0.085}] [expr {$xCKB+0.235}] [expr {$::T4+0.085}]
    # pin patches: D (1.87,1.19), Q (8.67,1.87)
    r locali [expr {$xD-0.085}] 1.105 1.955 1.275
    r locali 8.245 1.785 [expr {$xQ+0.085}] 1.955

    # ---------------- met1 ----------------
    # Q: from the mux input Q' along y 0.50 to the output, up to the slave feedback gate
    via $xQp $::T1; via $xQ $::T1
    htrack $xQp $xQ $::T1
    sq viali $xGQ $::T2
    r metal1 [expr {$xGQ-0.145}] [expr {$::T2-0.115}] [expr {$xGQ+0.145}] [expr {$::T2+0.115}]
    vtrack $xGQ $::T1 $::T2
    # M: mux middle to the master input along y 2.225
    via $xMm $::T5; via $xM $::T5
    htrack $xMm $xM $::T5
    # DEB (mux): DEB stripe -> s_b H pad -> s_a, down to the s_a L pad
    set xDv [expr {$xDEB-0.15}]
    via $xDv $::T4; via $xSb $::T4; via $xSa $::T2
    htrack $xSa $xDv $::T4
    vtrack $xSa $::T2 $::T4
    # CLK along y 0.93: CLK pin pad, sm2 lower, ss1 lower, ss2 upper
    via $cCK $::T2; via $cSm2 $::T2; via $xSs1 $::T2; via $xSs2 $::T2
    htrack $cCK $xSs2 $::T2
    # CLKB along y 1.745: CLKB stripe (jog), sm1 lower, sm2 upper, ss1 upper
    set xCv [expr {$xCKB+0.15}]
    via $xCv $::T4; via $xSm1 $::T4; via $xSm2 $::T4; via $cSs1 $::T4
    htrack $xCv $cSs1 $::T4
    # X along y 1.34: X stripe to the master inverter gate
    via $xX $::T3; via $xGX $::T3
    htrack $xX $xGX $::T3
    # Z along y 1.34: Z stripe to the output inverter gate
    via $xZ $::T3; via $cZ $::T3
    htrack $xZ $cZ $::T3

    # ---------------- pins ----------------
    pin D locali [expr {$xD-0.085}] 1.105 1.955 1.275 5 input signal
    pin DE locali [expr {$cDE-0.085}] 1.43 [expr {$cDE+0.085}] 1.77 6 input signal
    pin CLK locali [expr {$cCK-0.105}] 1.445 [expr {$cCK+0.085}] 1.615 7 input signal
    pin Q locali 8.245 1.785 [expr {$xQ+0.085}] 1.955 8 output signal
    power_pins $w
    std_props $w
    finish_cell $name $dir
}
