# ORFS TAPCELL_TCL of the inpulse block. inpulse__pgen5_1 (38.64 um) is wider than the free span
# between two tap cells of the platform's pattern (one every 28 um in a row, -distance 14), so it
# is fixed first, at the left end of a middle row, and the taps it would overlap are removed: the
# cell has its own well/substrate tap columns (each about 8 um from its edges), which keep its
# neighbours in that row within the latch-up distance together with the next tap cell.
# The four sub4_1 (17.02 um, with tap columns of their own too) are fixed abutted in the row above,
# so that each one's T/TB (right edge) meets the next one's IN/INB (left edge) without a wire, and
# the buffer of each of their Q outputs (u_qb*) is fixed in the row above that, over its Q pin:
# sub4_1's outputs are its latch nodes (max_capacitance 5 fF at tt, 3.5 fF at ss).
set block [ord::get_db_block]
set rows [$block getRows]
set mid [expr {[llength $rows] / 2}]
set dbu [$block getDbUnitsPerMicron]
set site [expr {round(0.46 * $dbu)}]

proc fix_in_row {inst row x} {
    set o [$row getOrigin]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex $o 1]
    $inst setPlacementStatus FIRM
}

proc overlaps {a b} {
    expr {[$a xMin] < [$b xMax] && [$a xMax] > [$b xMin] && [$a yMin] < [$b yMax] && [$a yMax] > [$b yMin]}
}

# remove the tap cells under a fixed instance
proc remove_taps_under {block inst} {
    set pb [$inst getBBox]
    set removed 0
    foreach i [$block getInsts] {
        if {[[$i getMaster] getName] ne $::env(TAP_CELL_NAME)} { continue }
        if {[overlaps [$i getBBox] $pb]} { odb::dbInst_destroy $i; incr removed }
    }
    return $removed
}

# fix inst in row at the site nearest x (dbu) where it overlaps no placed instance
proc fix_near {block inst row x site} {
    set w [[$inst getMaster] getWidth]
    set y [lindex [$row getOrigin] 1]
    set h [[$inst getMaster] getHeight]
    set others [lmap i [$block getInsts] {expr {$i ne $inst && [$i getPlacementStatus] in {FIRM PLACED LOCKED COVER} ? [$i getBBox] : [continue]}}]
    foreach k {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set xx [expr {$x + $k * $site}]
        set free 1
        foreach b $others {
            if {[$b xMin] < $xx + $w && [$b xMax] > $xx && [$b yMin] < $y + $h && [$b yMax] > $y} { set free 0; break }
        }
        if {$free} { fix_in_row $inst $row $xx; return $xx }
    }
    error "inpulse tapcell.tcl: no free site for [$inst getName] near $x"
}

set pg5 [$block findInst u_pg5]
if {$pg5 ne "NULL"} { fix_in_row $pg5 [lindex $rows $mid] [lindex [[lindex $rows $mid] getOrigin] 0] }
set subrow [lindex $rows [expr {$mid + 1}]]
set x0 [lindex [$subrow getOrigin] 0]
set subs {}
foreach k {0 1 2 3} {
    set s [$block findInst u_sub$k]
    if {$s eq "NULL"} { continue }
    fix_in_row $s $subrow [expr {$x0 + $k * 37 * $site}]
    lappend subs $s
}
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
set removed 0
foreach i [concat [expr {$pg5 ne "NULL" ? $pg5 : ""}] $subs] { incr removed [remove_taps_under $block $i] }
puts "inpulse tapcell.tcl: u_pg5 and [llength $subs] sub4_1 fixed; $removed overlapping tap cells removed"
# the Q buffers over the Q pins (sites 4, 11, 18 and 27 of a sub4_1: its Q1..Q4 li1 columns)
set bufrow [lindex $rows [expr {$mid + 2}]]
foreach k {0 1 2 3} {
    foreach i {0 1 2 3} qsite {4 11 18 27} {
        set b [$block findInst u_qb[expr {4 * $k + $i}]]
        if {$b eq "NULL"} { continue }
        fix_near $block $b $bufrow [expr {$x0 + ($k * 37 + $qsite) * $site}] $site
    }
}
