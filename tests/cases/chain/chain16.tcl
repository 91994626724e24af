# Writes the two parent layouts of the 16-bit chain proof (Magic .mag text: use lines + wiring):
#   chain16.mag  one row: tap | [inpulse__pgen5_1 | tap] | 4 x inpulse__sub4_1 | tap
#                block k's T/TB drive block k+1's IN/INB; five phase lines (met3, under the row)
#                run from the generator's outputs (or, with -ideal, from ports CKT..CK1) to the
#                CKx pins of every block.
#   dff16.mag    the kit reference: 16 x sky130_fd_sc_hd__dfxtp_1 in one row, a tap between every
#                pair, Q(i) -> D(i+1) in met2, CLK on a met3 line over the row.
# usage: tclsh tests/cases/chain/chain16.tcl [-ideal] [-out DIR]   (default DIR: this script's folder)
# Without inpulse__pgen5_1 (or with -ideal) chain16.mag has ports CKT..CK1 for ideal phase sources.
# Geometry of the pins is read from the cells' .mag label rectangles; all numbers in um.
set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. ..]]
set ideal [expr {"-ideal" in $argv || ![file exists [file join $repo cells inpulse__pgen5_1 inpulse__pgen5_1.mag]]}]
set outdir $here
if {[set i [lsearch $argv -out]] >= 0} { set outdir [file normalize [lindex $argv $i+1]] }

proc u {v} { expr {round($v*200)} }
proc mag_text {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
# label rectangle (um) of a pin in a .mag
proc pin_rect {mag name} {
    foreach l [split [mag_text $mag] \n] {
        if {[regexp {^flabel \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> a b c d n] && $n eq $name} {
            return [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$d/200.0}]]
        }
    }
    error "no pin $name in $mag"
}
proc mag_w {mag} {
    regexp {FIXED_BBOX\s+(-?\d+)\s+-?\d+\s+(-?\d+)} [mag_text $mag] -> a b
    expr {($b-$a)/200.0}
}

# --- a parent layout under construction -------------------------------------------------
proc reset_parent {} { set ::uses ""; set ::paint [dict create]; set ::labels ""; set ::nuse 0; set ::nport 0 }
proc use_at {cell x} {
    append ::uses "use $cell u[incr ::nuse]\ntimestamp 0\ntransform 1 0 [u $x] 0 1 0\nbox 0 0 [u [mag_w $::mags($cell)]] 544\n"
}
proc R {layer x1 y1 x2 y2} {
    dict lappend ::paint $layer "rect [u $x1] [u $y1] [u $x2] [u $y2]"
}
proc label {layer name x1 y1 x2 y2 {dir signal}} {
    append ::labels "flabel $layer [u $x1] [u $y1] [u $x2] [u $y2] 0 FreeSans 100 0 0 0 $name\nport [incr ::nport] nsew $dir\n"
}
proc write_parent {path} {
    set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    foreach layer {metal1 viali metal2 via1 metal3 via2} {
        if {[dict exists $::paint $layer]} {
            append t "<< $layer >>\n[join [dict get $::paint $layer] \n]\n"
        }
    }
    append t $::uses
    append t "<< labels >>\n$::labels<< end >>\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
}

# stacked contacts ---------------------------------------------------------------------------
# li1 pin at (x, y) up to met2 (mcon + via1 on one met1 pad); met2 goes on from (x, y)
proc li_to_m2 {x y} {
    R metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.13}]
    R viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# met2 vertical (0.28 wide) from y1 to a via2 on a met3 line centred at yl
proc m2_to_m3 {x y1 yl} {
    set lo [expr {min($y1, $yl-0.185)}]; set hi [expr {max($y1, $yl+0.185)}]
    R metal2 [expr {$x-0.14}] $lo [expr {$x+0.14}] $hi
    R via2 [expr {$x-0.14}] [expr {$yl-0.14}] [expr {$x+0.14}] [expr {$yl+0.14}]
}
# met3 line (0.34 wide) centred at yl from x1 to x2 (vias at the ends)
proc m3_line {x1 x2 yl} {
    R metal3 [expr {min($x1,$x2)-0.17}] [expr {$yl-0.17}] [expr {max($x1,$x2)+0.17}] [expr {$yl+0.17}]
}

# first met1 track x (0.17 + 0.34 i, cell coordinates) whose mcon fits in lo..hi
proc track_in {lo hi} {
    for {set i 0} {$i < 400} {incr i} {
        set x [expr {0.17+0.34*$i}]
        if {$x-0.085 >= $lo-1e-9 && $x+0.085 <= $hi+1e-9} { return $x }
    }
    error "no track in $lo..$hi"
}

set mags(inpulse__tap_1) [file join $repo tech inpulse__tap_1.mag]
set mags(inpulse__sub4_1) [file join $repo cells inpulse__sub4_1 inpulse__sub4_1.mag]
set mags(inpulse__pgen5_1) [file join $repo cells inpulse__pgen5_1 inpulse__pgen5_1.mag]
set mags(sky130_fd_sc_hd__dfxtp_1) [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag sky130_fd_sc_hd__dfxtp_1.mag]

# ============================ chain16 =======================================================
reset_parent
set sub $mags(inpulse__sub4_1)
set sw [mag_w $sub]
set tapw [mag_w $mags(inpulse__tap_1)]
set x 0
use_at inpulse__tap_1 $x; set x [expr {$x+$tapw}]
if {!$ideal} {
    set genx $x
    use_at inpulse__pgen5_1 $x; set x [expr {$x+[mag_w $mags(inpulse__pgen5_1)]}]
    use_at inpulse__tap_1 $x; set x [expr {$x+$tapw}]
}
set blocks {}
for {set b 0} {$b < 4} {incr b} { lappend blocks $x; use_at inpulse__sub4_1 $x; set x [expr {$x+$sw}] }
use_at inpulse__tap_1 $x; set x [expr {$x+$tapw}]
set chain_width $x

# phase lines under the row (met3): CKT, CK4, CK3, CK2, CK1
set phases {CKT CK4 CK3 CK2 CK1}
set pgen_pin_y 1.61
set lineY [dict create]
set j 0
foreach p $phases { dict set lineY $p [expr {-0.75 - 0.64*$j}]; incr j }
set lineX [dict create]
foreach X $blocks {
    foreach p $phases {
        lassign [pin_rect $sub $p] lo y0 hi y1
        set t [expr {$X + [track_in $lo $hi]}]
        # mcon on the CKP li1 at y 1.19, met1 down to a via1 at y 0.91 (clear of the latch's foot strap
        # and of the block's met2 links above), met2 down to the phase line
        R metal1 [expr {$t-0.145}] 0.75 [expr {$t+0.145}] 1.335
        R viali [expr {$t-0.085}] 1.105 [expr {$t+0.085}] 1.275
        R via1 [expr {$t-0.13}] 0.78 [expr {$t+0.13}] 1.04
        m2_to_m3 $t 1.07 [dict get $lineY $p]
        dict lappend lineX $p $t
    }
}
# data: IN (0.51, 1.87), INB (2.55, 1.87) up; T and TB of latch 4 (x 13.80) up from y 2.21
set hopA 3.60 ;# T -> IN
set hopB 4.24 ;# TB -> INB
proc up_IN {X} { li_to_m2 [expr {$X+0.51}] 1.87; m2_to_m3 [expr {$X+0.51}] 1.71 $::hopA; expr {$X+0.51} }
proc up_INB {X} { li_to_m2 [expr {$X+2.55}] 1.87; m2_to_m3 [expr {$X+2.55}] 1.71 $::hopB; expr {$X+2.55} }
proc up_T {X} {
    # mcon on the Q column (x 1.875..2.045), via1 beside it to the left, clear of the DB pad
    set xc [expr {$X+13.80+1.96}]; set xv [expr {$X+13.80+1.83}]
    R viali [expr {$xc-0.085}] 2.125 [expr {$xc+0.085}] 2.295
    R metal1 [expr {$xv-0.16}] 2.08 [expr {$xc+0.145}] 2.34
    R via1 [expr {$xv-0.13}] 2.08 [expr {$xv+0.13}] 2.34
    m2_to_m3 $xv 2.05 $::hopA
    return $xv
}
proc up_TB {X} {
    set xc [expr {$X+13.80+0.85}]
    R viali [expr {$xc-0.085}] 2.125 [expr {$xc+0.085}] 2.295
    R metal1 [expr {$xc-0.16}] 2.08 [expr {$xc+0.16}] 2.34
    R via1 [expr {$xc-0.13}] 2.08 [expr {$xc+0.13}] 2.34
    m2_to_m3 $xc 2.05 $::hopB
    return $xc
}
set xin [up_IN [lindex $blocks 0]]
set xinb [up_INB [lindex $blocks 0]]
m3_line [expr {$xin-0.6}] $xin $hopA
m3_line [expr {$xinb-0.6}] $xinb $hopB
label metal3 DIN [expr {$xin-0.77}] [expr {$hopA-0.17}] [expr {$xin-0.43}] [expr {$hopA+0.17}] "signal input"
label metal3 DINB [expr {$xinb-0.77}] [expr {$hopB-0.17}] [expr {$xinb-0.43}] [expr {$hopB+0.17}] "signal input"
for {set b 0} {$b < 4} {incr b} {
    set X [lindex $blocks $b]
    set xt [up_T $X]; set xtb [up_TB $X]
    if {$b < 3} {
        set N [lindex $blocks [expr {$b+1}]]
        m3_line $xt [up_IN $N] $hopA
        m3_line $xtb [up_INB $N] $hopB
    } else {
        m3_line $xt [expr {$xt+0.6}] $hopA
        m3_line $xtb [expr {$xtb+0.6}] $hopB
        label metal3 DOUT [expr {$xt+0.43}] [expr {$hopA-0.17}] [expr {$xt+0.77}] [expr {$hopA+0.17}] "signal output"
        label metal3 DOUTB [expr {$xtb+0.43}] [expr {$hopB-0.17}] [expr {$xtb+0.77}] [expr {$hopB+0.17}] "signal output"
    }
}
# phase lines: from the generator output (or a port at the left end) to the last block
foreach p $phases {
    set xs [lsort -real [dict get $lineX $p]]
    set yl [dict get $lineY $p]
    if {$ideal} {
        m3_line 0.3 [lindex $xs end] $yl
        label metal3 $p 0.13 [expr {$yl-0.17}] 0.47 [expr {$yl+0.17}] "clock input"
    } else {
        lassign [pin_rect $mags(inpulse__pgen5_1) $p] lo y0 hi y1
        set g [expr {$genx + ($lo+$hi)/2.0}]
        # not the label's centre (y 1.30): the generator's stage-input met1 straps cross the CK4..CK1
        # columns at y 1.075..1.305 and a pad there shorts them to the output. At y 1.61 the met1 pad
        # (1.45..1.74) clears the straps by 0.145 and the mcon stays on the li column (0.845..1.70).
        set gy $::pgen_pin_y
        if {$gy-0.085 < $y0 || $gy+0.085 > $y1} { error "phase pin $p: y $gy outside its label" }
        li_to_m2 $g $gy
        # met2 must pass the via1 by 0.03 in one direction (met2.5): start 0.03 above its top
        m2_to_m3 $g [expr {$gy+0.16}] $yl
        m3_line $g [lindex $xs end] $yl
    }
}
if {!$ideal} {
    lassign [pin_rect $mags(inpulse__pgen5_1) CLK] lo y0 hi y1
    set g [expr {$genx + ($lo+$hi)/2.0}]
    set gy [expr {($y0+$y1)/2.0}]
    li_to_m2 $g $gy
    # met2 from 0.03 below the via1 (met2.5)
    m2_to_m3 $g [expr {$gy-0.16}] $hopB
    m3_line [expr {$g-0.6}] $g $hopB
    label metal3 CLK [expr {$g-0.77}] [expr {$hopB-0.17}] [expr {$g-0.43}] [expr {$hopB+0.17}] "clock input"
}
R metal1 0 -0.24 $tapw 0.24
R metal1 0 2.48 $tapw 2.96
label metal1 VGND 0 -0.24 $tapw 0.24 "ground bidirectional"
label metal1 VPWR 0 2.48 $tapw 2.96 "power bidirectional"
write_parent [file join $outdir chain16.mag]

# ============================ dff16 =========================================================
reset_parent
set ff sky130_fd_sc_hd__dfxtp_1
set fw [mag_w $mags($ff)]
set x 0
set ffx {}
for {set i 0} {$i < 16} {incr i} {
    if {$i % 2 == 0} { use_at inpulse__tap_1 $x; set x [expr {$x+$tapw}] }
    lappend ffx $x; use_at $ff $x; set x [expr {$x+$fw}]
}
use_at inpulse__tap_1 $x; set x [expr {$x+$tapw}]
set dff_width $x
# pins (kit LEF): CLK li1 0.09..0.44 x 0.975..1.625, D li1 1.37..1.65 x 0.715..1.665,
# Q li1 7.105..7.275 x 0.865..1.445. The cell's own met1 lies at y 1.415..1.985, x 0.57..4.965.
set clkY 3.60
set clkxs {}
foreach X $ffx {
    # CLK: mcon at (0.265, 1.45), via1 beside, met2 up to the clock line over the row
    set xc [expr {$X+0.265}]
    R viali [expr {$xc-0.085}] 1.365 [expr {$xc+0.085}] 1.535
    R metal1 [expr {$xc-0.16}] 1.32 [expr {$xc+0.16}] 1.58
    R via1 [expr {$xc-0.13}] 1.32 [expr {$xc+0.13}] 1.58
    m2_to_m3 $xc 1.29 $clkY
    lappend clkxs $xc
}
m3_line [expr {[lindex $clkxs 0]-0.6}] [lindex $clkxs end] $clkY
set c0 [lindex $clkxs 0]
label metal3 CLK [expr {$c0-0.77}] [expr {$clkY-0.17}] [expr {$c0-0.43}] [expr {$clkY+0.17}] "clock input"
# data: Q(i) at (7.19, 1.0) -> D(i+1) at (1.51, 1.0), met2 at y 0.87..1.13
proc ff_pin {x y} {
    R viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
for {set i 0} {$i < 16} {incr i} {
    set X [lindex $ffx $i]
    set xd [expr {$X+1.51}]
    ff_pin $xd 1.0
    if {$i == 0} {
        R metal2 [expr {$xd-0.16}] 0.87 [expr {$xd+0.16}] 1.13
        m2_to_m3 $xd 1.0 -0.75
        m3_line [expr {$xd-0.6}] $xd -0.75
        label metal3 DIN [expr {$xd-0.77}] -0.92 [expr {$xd-0.43}] -0.58 "signal input"
    }
    set xq [expr {$X+7.19}]
    ff_pin $xq 1.0
    if {$i < 15} {
        set xn [expr {[lindex $ffx [expr {$i+1}]]+1.51}]
        R metal2 [expr {$xq-0.16}] 0.87 [expr {$xn+0.16}] 1.13
    } else {
        m2_to_m3 $xq 1.16 -0.75
        m3_line $xq [expr {$xq+0.6}] -0.75
        label metal3 DOUT [expr {$xq+0.43}] -0.92 [expr {$xq+0.77}] -0.58 "signal output"
    }
}
R metal1 0 -0.24 $tapw 0.24
R metal1 0 2.48 $tapw 2.96
label metal1 VGND 0 -0.24 $tapw 0.24 "ground bidirectional"
label metal1 VPWR 0 2.48 $tapw 2.96 "power bidirectional"
write_parent [file join $outdir dff16.mag]
puts [format "chain16 %s %.2f um wide, dff16 %.2f um wide" [expr {$ideal ? "ideal-phases" : "pgen5"}] $chain_width $dff_width]
