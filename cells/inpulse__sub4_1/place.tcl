# inpulse__sub4_1: 4-bit sub shift register (lab 6 reference), one row cell of 37 sites.
# Five SSASPLs (cells/inpulse__ssaspl_1, 7 sites each), left to right:
#   latch 0 = Q1 (CK1), 1 = Q2 (CK2), 2 = Q3 (CK3), | well taps (2 sites) |, 3 = Q4 (CK4), 4 = T (CKT)
# The cell is 17 um wide: two of them abutted would put diffusion more than 15 um from any tap
# cell (latch-up rules LU.2/LU.3), so the cell carries its own substrate and nwell taps in a
# 2-site column in the middle (x 9.66..10.58). Two sites rather than one keep latch 4 on an
# offset where its QB column (the TB pin) can hold a met1 track crossing.
# Latch k+1 takes D/DB from latch k's Q/QB; latch 0 takes IN/INB from outside.
# The five instances are placed with getcell, then flattened into one flat cell (the lab grader
# and the damage harness read one flat .mag), and the wiring is added:
#  - Q(k) -> D(k+1): li1 strip along the top of the cell (y 2.255..2.465) from the Q column
#    to the D contact, whose li1 is extended upwards.
#  - QB(k) -> DB(k+1): met2, with mcon+via1 stacks at both ends. Links 0 and 2 run at y 1.35 and
#    end on an li1 extension of DB in the gap right of latch k+1; links 1 and 3 run at y 1.78 and
#    end on DB's own li1. Alternating the heights lets neighbouring links overlap in x.
# met1 holds only the latches' foot straps and the via pads, so every li1 pin keeps a free
# met1 track crossing (x = 0.17+0.34i, y = 0.17+0.34j): IN (0.51, 1.87/2.21), INB (2.55, 1.87),
# CKx (CKP li1 at y 1.19, widened where needed), Q1..Q4 and T (Q li1 at y 1.19), TB (QB column
# of latch 4, widened, at 1.87/2.21). QB of Q1..Q4 are internal nets.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set here [file dirname [file normalize [info script]]]
addpath [file join $here .. inpulse__ssaspl_1]
set lw 3.22
# tap column
set tx0 9.66
set tw 0.92
set w [expr {5*$lw+$tw}]
set name inpulse__sub4_1

# ---- five SSASPL instances, abutted, in a scratch cell that is flattened into the real one
tech unlock *
drc off
cellname rename (UNNAMED) sub4_placed
proc o {k} { expr {$k*$::lw + ($k >= 3 ? $::tw : 0)} }
for {set k 0} {$k < 5} {incr k} {
    set x [o $k]
    box [um $x] 0 [um $x] 0
    getcell inpulse__ssaspl_1 child 0 0 parent [um $x] 0
}
select top cell
flatten -nolabels $name
load $name
# flatten merges the instances' mask hints into the new cell; std_props appends them again
foreach key {MASKHINTS_HVTP MASKHINTS_PSDM MASKHINTS_NSDM MASKHINTS_STDCELL} { property $key {} }
set ::maskhints {}
tech unlock *
drc off

# rectangle relative to latch k
proc rk {k type x1 y1 x2 y2} { r $type [expr {[o $k]+$x1}] $y1 [expr {[o $k]+$x2}] $y2 }

# ---- rails over the full width (the instances bring their own; the tap column has none)
rails $w

# ---- well taps (drawn here, as in tech/inpulse__tap_1, centred in the column): substrate tap
# with li1 to the VGND rail; nwell tap joined to the VPWR rail in met1, because the Q -> D li1
# strip crosses the column under the VPWR rail
set tc [expr {$tx0+$tw/2.0}]
proc rc {type x1 y1 x2 y2} { r $type [expr {$::tc+$x1}] $y1 [expr {$::tc+$x2}] $y2 }
rc psubdiff -0.085 0.33 0.085 0.85
rc psubdiffcont -0.085 0.505 0.085 0.675
rc locali -0.085 -0.085 0.085 0.755
rc nsubdiff -0.085 1.6 0.085 2.05
rc nsubdiffcont -0.085 1.76 0.085 1.93
rc locali -0.085 1.68 0.085 2.01
rc viali -0.085 1.76 0.085 1.93
rc metal1 -0.115 1.70 0.115 2.48

# ---- li1: D extensions and the Q -> D strips
rk 0 locali 0.425 1.01 0.595 2.30
for {set k 1} {$k < 5} {incr k} { rk $k locali 0.425 1.01 0.595 2.465 }
for {set k 0} {$k < 4} {incr k} {
    r locali [expr {[o $k]+1.875}] 2.255 [expr {[o [expr {$k+1}]]+0.595}] 2.465
}

# ---- QB -> DB links
proc via_stack {x y} {
    r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
foreach k {0 1 2 3} {
    set x0 [expr {[o $k]+0.85}]
    if {$k % 2 == 0} {
        # low link: DB li1 extended into the gap right of latch k+1
        set y 1.35
        set k1 [expr {$k+1}]
        rk $k1 locali 2.215 1.785 3.30 1.955
        rk $k1 locali 3.01 1.18 3.30 1.955
        set x1 [expr {[o $k1]+3.155}]
    } else {
        set y 1.78
        set x1 [expr {[o [expr {$k+1}]]+2.30}]
    }
    via_stack $x0 $y
    via_stack $x1 $y
    r metal2 [expr {$x0-0.16}] [expr {$y-0.13}] [expr {$x1+0.16}] [expr {$y+0.13}]
}

# ---- CKP li1 widened so that it holds a met1 track crossing (x = 0.17+0.34i) with room for an mcon
proc track_x {lo hi} {
    # first track whose mcon (x-0.085..x+0.085) fits inside lo..hi
    for {set i 0} {$i < 100} {incr i} {
        set x [expr {0.17+0.34*$i}]
        if {$x-0.085 >= $lo-1e-9 && $x+0.085 <= $hi+1e-9} { return $x }
    }
    return ""
}
# latches 1 and 3 carry the DB extension at x 3.01 on their right: their CKP track is taken left of it
set ckpin {}
foreach k {0 1 2 3 4} {
    set lo [expr {[o $k]+2.465}]; set hi [expr {[o $k]+2.80}]
    if {[track_x $lo $hi] eq ""} {
        set lo [expr {[o $k]+2.30}]
        set x [track_x $lo $hi]
        set lo [expr {$x-0.085}]
    }
    rk $k locali [expr {$lo-[o $k]}] 1.105 2.80 1.275
    lappend ckpin [list $lo 1.105 $hi 1.275]
}
# TB: QB column of latch 4 widened to hold the track at x 14.79
rk 4 locali 0.765 1.63 1.075 2.30

# ---- pins (li1)
set idx 5
foreach {pinname k} {CK1 0 CK2 1 CK3 2 CK4 3 CKT 4} {
    pin $pinname locali {*}[lindex $ckpin $k] [incr idx] input clock
}
pin IN locali 0.425 1.01 0.595 2.30 [incr idx] input signal
pin INB locali 2.215 1.785 2.635 1.955 [incr idx] input signal
foreach {pinname k} {Q1 0 Q2 1 Q3 2 Q4 3 T 4} {
    pin $pinname locali [expr {[o $k]+1.105}] 1.09 [expr {[o $k]+2.045}] 1.28 [incr idx] output signal
}
pin TB locali [expr {[o 4]+0.765}] 1.63 [expr {[o 4]+1.075}] 2.30 [incr idx] output signal
wells $w
power_pins $w 0
std_props $w
# implant bands: the template's everywhere except the tap column, which takes the tap cell's
set a [expr {round($tx0*200)}]; set b [expr {round(($tx0+$tw)*200)}]; set W [expr {round($w*200)}]
set_hint MASKHINTS_NSDM "0 -38 $a 203 $a -38 $b 38 $a 279 $b 506 $b -38 $W 203"
set_hint MASKHINTS_PSDM "0 271 $a 582 $a 38 $b 195 $a 506 $b 582 $b 271 $W 582"
finish_cell $name $here
quit -noprompt
