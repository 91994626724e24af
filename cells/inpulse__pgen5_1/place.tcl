# inpulse__pgen5_1: five-phase non-overlap delayed pulse generator (lab 5 reference), after the
# delayed pulsed clock generator of the reference paper (Fig. 6/7): from one CLK it makes five
# pulses in the order CKT (temporary phase) first, then CK4, CK3, CK2, CK1.
# Chain: n0 = CLK; stage k (k = 0..4) is the lab 4 pulse generator drawn flat: a three-inverter
# delay (the middle pfet L = 1.0 sets the width) from n(2k) to n(2k+1) = NOT n(2k) delayed, a NAND2
# of n(2k) and n(2k+1), and a two-finger output inverter: pulse k = n(2k) AND NOT n(2k) delayed.
# Between stages a gap inverter (pfet L = LG) makes n(2k+2) = NOT n(2k+1) delayed: the next pulse
# starts one gap inverter delay after the previous one ends.
# Stage k sits at x = k * 7.48 um plus 1.02 um for each tap column before it (all multiples of the
# 0.34 um track pitch, so every output column is on a met1 track); its input n(2k) enters on met1
# at the position of stage 0's CLK pad.
# Two well/substrate tap columns sit after the gap inverters of stages 0 and 3 (the stages after
# them move right by three tracks). 84 sites (38.64 um); 5 x 14 + 4 x 2 = 78 transistors.
# Pins: CLK, CKT, CK4, CK3, CK2, CK1, VPWR, VGND (bodies tied inside by the tap columns).
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 38.64
set pitch 7.48
# tap columns after stages 0 and 3 (each about 8 um from a cell edge); the stages after a
# column move right by three tracks
set tapafter {0 3}
set tapshift 1.02
# gap inverter pfet length (um)
set LG 0.40
set name inpulse__pgen5_1
start_cell $name
rails $w
wells $w

set ::ox 0.0
proc R {t x0 y0 x1 y1} { r $t [expr {$x0+$::ox}] $y0 [expr {$x1+$::ox}] $y1 }
proc CH {t x0 y0 x1 y1} { channel $t [expr {$x0+$::ox}] $y0 [expr {$x1+$::ox}] $y1 }
proc lic {type x y} { R $type $x $y [expr {$x+0.17}] [expr {$y+0.17}] }
proc gate {x0 x1 {y0 0.105} {y1 2.59}} { R poly $x0 $y0 $x1 $y1 }
proc pcont {x y px0 py0 px1 py1} {
    R poly $px0 $py0 $px1 $py1
    R polycont $x $y [expr {$x+0.17}] [expr {$y+0.17}]
}

# one pulse stage (the lab 4 cell's devices and wiring, shifted by ::ox)
proc stage {} {
    # ---------------- OUT island: nmos 2 x 0.65, pmos 2 x 0.90
    R ndiff 0.265 0.235 1.415 0.885
    R pdiff 0.265 1.565 1.415 2.465
    foreach x {0.555 0.995} {
        gate $x [expr {$x+0.15}] 0.105 2.595
        CH scnfet $x 0.235 [expr {$x+0.15}] 0.885
        CH scpfethvt $x 1.565 [expr {$x+0.15}] 2.465
    }
    foreach x {0.325 0.765 1.205} {
        lic ndiffc $x 0.335
        if {$x != 1.205} { lic ndiffc $x 0.675 }
        lic pdiffc $x 1.70
        lic pdiffc $x 2.10
    }
    # gate bar and the contact for nb
    R poly 0.555 1.025 1.325 1.355
    R polycont 1.105 1.105 1.275 1.275
    R locali 1.105 1.025 1.275 1.355
    # rails
    R locali 0.325 -0.085 0.495 0.925
    R locali 1.205 -0.085 1.375 0.585
    R locali 0.325 1.62 0.495 2.805
    R locali 1.205 1.62 1.375 2.805
    # CKP column
    R locali 0.765 0.255 0.935 2.35

    # ---------------- C island: NAND2 (gB = d3, gA = CLK) and inverter 1 (g1 = CLK)
    R ndiff 1.865 0.235 3.455 0.885
    R pdiff 1.865 2.04 3.455 2.46
    foreach x {2.155 2.595 3.035} {
        gate $x [expr {$x+0.15}]
        CH scnfet $x 0.235 [expr {$x+0.15}] 0.885
        CH scpfethvt $x 2.04 [expr {$x+0.15}] 2.46
    }
    foreach x {1.925 2.805} {
        lic ndiffc $x 0.335
        lic ndiffc $x 0.675
    }
    lic ndiffc 3.245 0.335
    foreach x {1.925 2.365 2.805 3.245} { lic pdiffc $x 2.165 }
    # CLK: poly bar gA..g1 with the contact over the rail column
    R poly 2.595 1.025 3.185 1.355
    R polycont 2.805 1.105 2.975 1.275
    R locali 2.725 1.105 3.055 1.275
    # d3 contact on gB (pad reaching left over the cc0 column)
    pcont 1.985 1.635 1.935 1.555 2.305 1.885
    R locali 1.985 1.555 2.155 1.885
    # nb: cc0 nmos, cc1 pmos, the OUT gate contact
    R locali 1.925 0.255 2.095 1.275
    R locali 1.105 1.105 2.535 1.275
    R locali 2.365 1.105 2.535 2.415
    # rails
    R locali 2.805 -0.085 2.975 0.925
    R locali 2.805 2.085 2.975 2.805
    R locali 1.925 2.085 2.095 2.805
    # d1 column and d1 to g2
    R locali 3.245 0.255 3.415 2.415
    R locali 3.245 1.105 4.235 1.275

    # ---------------- D island: inverter 2, pfet L = 1.0
    R ndiff 3.725 0.235 5.265 0.655
    R pdiff 3.725 2.04 5.265 2.46
    R poly 3.995 0.105 4.145 1.91
    R poly 3.995 1.91 4.995 2.59
    CH scnfet 3.995 0.235 4.145 0.655
    CH scpfethvt 3.995 2.04 4.995 2.46
    lic ndiffc 3.765 0.36
    lic pdiffc 3.765 2.165
    lic ndiffc 5.055 0.36
    lic pdiffc 5.055 2.165
    pcont 3.985 1.105 3.935 1.025 4.205 1.355
    R locali 3.765 -0.085 3.935 0.61
    R locali 3.765 2.085 3.935 2.805
    # d2 column and d2 to g3
    R locali 5.055 0.28 5.225 2.415
    R locali 5.055 1.105 5.845 1.275
    R locali 5.675 1.025 5.845 1.355

    # ---------------- E island: inverter 3
    R ndiff 5.535 0.235 6.225 0.655
    R pdiff 5.535 2.04 6.225 2.46
    gate 5.805 5.955
    CH scnfet 5.805 0.235 5.955 0.655
    CH scpfethvt 5.805 2.04 5.955 2.46
    lic ndiffc 5.575 0.36
    lic pdiffc 5.575 2.165
    lic ndiffc 6.015 0.36
    lic pdiffc 6.015 2.165
    pcont 5.675 1.105 5.625 1.025 5.955 1.355
    R locali 5.575 -0.085 5.745 0.61
    R locali 5.575 2.085 5.745 2.805
    # d3 column, up to met1 and back to gB
    R locali 6.015 0.28 6.185 2.415
    R viali 6.015 1.635 6.185 1.805
    R viali 1.985 1.635 2.155 1.805
    R metal1 1.925 1.605 6.245 1.835

}

# gap inverter right of stage k (same ::ox): input d3 of the stage (its E column), output on
# met1 to the CLK pad position of stage k+1
proc gapinv {L pitch} {
    set g0 6.765
    set g1 [expr {$g0 + $L}]
    set c1 [expr {$g1 + 0.06}]
    R ndiff 6.495 0.235 [expr {$c1 + 0.21}] 0.655
    R pdiff 6.495 2.04 [expr {$c1 + 0.21}] 2.46
    R poly $g0 0.105 [expr {$g0+0.15}] 1.91
    R poly $g0 1.91 $g1 2.59
    CH scnfet $g0 0.235 [expr {$g0+0.15}] 0.655
    CH scpfethvt $g0 2.04 $g1 2.46
    lic ndiffc 6.535 0.36
    lic pdiffc 6.535 2.165
    lic ndiffc $c1 0.36
    lic pdiffc $c1 2.165
    R locali 6.535 -0.085 6.705 0.61
    R locali 6.535 2.085 6.705 2.805
    # input: d3 column of the stage to the gate
    pcont 6.755 1.105 6.705 1.025 6.975 1.355
    R locali 6.015 1.105 6.925 1.275
    R locali 6.755 1.025 6.925 1.355
    # output column, up to met1 and on to the next stage's input pad
    R locali $c1 0.28 [expr {$c1+0.17}] 2.415
    R viali $c1 1.105 [expr {$c1+0.17}] 1.275
    set nx [expr {$pitch + 2.805}]
    R viali $nx 1.105 [expr {$nx+0.17}] 1.275
    R metal1 [expr {$c1-0.06}] 1.075 [expr {$nx+0.23}] 1.305
}

set outs {CKT CK4 CK3 CK2 CK1}
# x of stage k: stages after a tap column move right by tapshift
proc stage_x {k} {
    set x [expr {$k * $::pitch}]
    foreach t $::tapafter { if {$k > $t} { set x [expr {$x + $::tapshift}] } }
    return $x
}
for {set k 0} {$k < 5} {incr k} {
    set ::ox [stage_x $k]
    stage
    if {$k < 4} { gapinv $LG [expr {[stage_x [expr {$k+1}]] - $::ox}] }
}

# well and substrate taps, tied to the rails like the tap cell, in two columns (after the gap
# inverters of stages 0 and 3), so that every diffusion lies within 15 um of a tap inside the
# cell itself, whatever its neighbours (latch-up rules LU.2/LU.3). With the bodies tied inside,
# the cell has no VPB/VNB pins (like the tap cell): nwell = VPWR, substrate = VGND.
# Each column is centred in the space between the gap inverter and the next stage; the implant
# bands are cut out around it (0.46 um wide) and given the tap cell's own bands.
set ::ox 0.0
set nsdm {}; set psdm {}; set x0 0
foreach t $::tapafter {
    set ge [expr {[stage_x $t] + 6.765 + $LG + 0.06 + 0.21}]
    set ns [expr {[stage_x [expr {$t+1}]] + 0.265}]
    set cx [expr {($ge + $ns) / 2.0}]
    set tx [expr {$cx - 0.085}]
    R psubdiff $tx 0.33 [expr {$tx+0.17}] 0.85
    R psubdiffcont $tx 0.505 [expr {$tx+0.17}] 0.675
    R locali $tx -0.085 [expr {$tx+0.17}] 0.755
    R nsubdiff $tx 1.6 [expr {$tx+0.17}] 2.4
    R nsubdiffcont $tx 1.76 [expr {$tx+0.17}] 1.93
    R nsubdiffcont $tx 2.1 [expr {$tx+0.17}] 2.27
    R locali $tx 1.68 [expr {$tx+0.17}] 2.805
    set a [expr {round(($cx - 0.23)*200)}]; set b [expr {$a + 92}]
    lappend nsdm $x0 -38 $a 203 $a -38 $b 38 $a 279 $b 506
    lappend psdm $x0 271 $a 582 $a 38 $b 195 $a 506 $b 582
    set x0 $b
}
set W [expr {round($w*200)}]
lappend nsdm $x0 -38 $W 203
lappend psdm $x0 271 $W 582

# ---------------- pins
set ::ox 0.0
pin CLK locali 2.725 1.105 3.055 1.275 5 input clock
set idx 6
for {set k 0} {$k < 5} {incr k} {
    set x [stage_x $k]
    pin [lindex $outs $k] locali [expr {$x+0.765}] 0.255 [expr {$x+0.935}] 2.35 $idx output clock
    incr idx
}
power_pins $w 0
std_props $w
# implant edges: the template's bands, with the tap column (x 15.205 .. 15.665 um) cut out and
# given the tap cell's own bands (psdm over the substrate tap, nsdm over the well tap)
set_hint MASKHINTS_NSDM $nsdm
set_hint MASKHINTS_PSDM $psdm
finish_cell $name [file dirname [info script]]
quit -noprompt
