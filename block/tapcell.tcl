# ORFS TAPCELL_TCL of the inpulse block. inpulse__pgen5_1 (38.64 um) is wider than the free span
# between two tap cells of the platform's pattern (one every 28 um in a row, -distance 14), so it
# is fixed first, at the left end of a middle row, and the taps it would overlap are removed: the
# cell has its own well/substrate tap columns (each about 8 um from its edges), which keep its
# neighbours in that row within the latch-up distance together with the next tap cell.
set block [ord::get_db_block]
set pg5 [$block findInst u_pg5]
if {$pg5 ne "NULL"} {
    set rows [$block getRows]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    set o [$row getOrigin]
    $pg5 setOrient [$row getOrient]
    $pg5 setLocation [lindex $o 0] [lindex $o 1]
    $pg5 setPlacementStatus FIRM
}
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
if {$pg5 ne "NULL"} {
    set pb [$pg5 getBBox]
    set removed 0
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $::env(TAP_CELL_NAME)} { continue }
        set b [$inst getBBox]
        if {[$b xMin] < [$pb xMax] && [$b xMax] > [$pb xMin] && [$b yMin] < [$pb yMax] && [$b yMax] > [$pb yMin]} {
            odb::dbInst_destroy $inst
            incr removed
        }
    }
    puts "inpulse tapcell.tcl: u_pg5 fixed at [$pb xMin] [$pb yMin]; $removed overlapping tap cells removed"
}
