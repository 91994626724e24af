# The block's timing verdict at one corner (block/run.tcl): every path timed (a Liberty for every
# cell, no unconstrained endpoint) and the worst setup and hold slack not negative.
proc sta_good {setup hold uncon nolib} {
    return [expr {$nolib eq "" && $setup ne "none" && $hold ne "none" && $setup >= 0 && $hold >= 0 && $uncon == 0}]
}
