# The block's timing verdict at one corner (block/run.tcl): every path timed (a Liberty for every
# cell, no unconstrained endpoint), the worst setup and hold slack not negative, and no pin over a
# design limit (max transition, capacitance or fanout: SDC or Liberty, whichever is tighter).
proc sta_good {setup hold uncon nolib limits} {
    return [expr {$nolib eq "" && $setup ne "none" && $hold ne "none" && $setup >= 0 && $hold >= 0 && $uncon == 0 && $limits == 0}]
}

# number of limit violations in a report_check_types -violators report (-1 when there is none)
proc limit_violations {path} {
    if {[catch {set f [open $path r]; set t [read $f]; close $f}]} { return -1 }
    set n 0
    foreach line [split $t \n] {
        if {[regexp {\(VIOLATED\)\s*$} $line]} { incr n }
    }
    return $n
}
