# All per-cell checks for one library cell; writes build/<cell>/checks.txt, one line per check:
#   <check> ok|FAIL <detail>
# usage: tclsh flow/check_cell.tcl CELL
source [file join [file dirname [info script]] checks.tcl]
source [file join [file dirname [info script]] func.tcl]

proc run_cell_checks {cell} {
    set mag [file join $::repo cells $cell $cell.mag]
    set dir [file join $::repo build $cell]
    file mkdir $dir
    make_arrangements $mag $dir
    set results {}
    foreach which {taps array} {
        lappend results drc_$which [timed_check {check_magic_drc $mag $dir $which}]
        lappend results klayout_$which [timed_check {check_klayout_drc $mag $dir $which}]
    }
    lappend results template [check_template $mag $dir]
    lappend results rebuild [check_rebuild $cell]
    extract_cell $mag $dir
    lappend results devices [check_devices [file join $dir $cell.lvs.spice]]
    lappend results lvs [timed_check {check_lvs $mag $dir [file join $::repo cells $cell $cell.cdl] $cell}]
    foreach corner {tt ss} {
        lappend results func_$corner [timed_check {check_function $cell $corner [file join $dir $cell.pex.spice]}]
    }
    set committed [file join $::repo lib lef $cell.lef]
    lappend results lef [check_lef $mag $dir $committed]
    lappend results lef_equal [check_file_equal [file join $dir $cell.lef] $committed "LEF"]
    lappend results lef_size [check_lef_size [file join $dir $cell.lef]]
    lappend results pingrid [check_pingrid [file join $dir $cell.lef]]
    return $results
}

if {[info script] eq $argv0} {
    set cell [lindex $argv 0]
    cd $::repo
    set mag [file join cells $cell $cell.mag]
    set sum [lindex [exec md5sum $mag] 0]
    write_results [file join build $cell checks.txt] $cell [run_cell_checks $cell]
    # the layout these results belong to (the lab grader reuses them for this very file)
    set f [open [file join build $cell checked.md5] w]; puts $f $sum; close $f
}
