# Checks of our tap cell; writes build/tap/checks.txt like check_cell.tcl.
# The tap has no logic, so instead of a function test it gets a stated DC test: in the
# extraction of tap | c2latch | tap, the latch's VPB and VNB ports are the same nets as
# VPWR and VGND (the tap ties the nwell and the substrate; no separate body nets remain).
source [file join [file dirname [info script]] checks.tcl]

proc check_tap_ties {dir} {
    set cell inpulse__c2latch_1
    make_arrangements [file join $::repo cells $cell $cell.mag] $dir
    set parent [file join $dir ${cell}_taps.mag]
    magic_run extract.tcl $parent $dir
    set net [file join $dir ${cell}_taps.lvs.spice]
    if {![file exists $net]} { return [list FAIL "tap ties: no extraction"] }
    set f [open $net r]; set text [string map {"\n+" " "} [read $f]]; close $f
    if {![regexp -line "^X\\S+\\s+(.*)\\s+$cell\\s*\$" $text -> conn]} {
        return [list FAIL "tap ties: no instance of $cell in the extraction"]
    }
    set conn [regexp -all -inline {\S+} $conn]
    set cdlports [subckt_ports $net $cell]
    set map [dict create]
    foreach p $cdlports n $conn { dict set map $p $n }
    set ok [expr {[dict get $map VPB] eq [dict get $map VPWR] && [dict get $map VNB] eq [dict get $map VGND]}]
    return [list [expr {$ok ? "ok" : "FAIL"}] "tap ties: VPB->[dict get $map VPB] VPWR->[dict get $map VPWR] VNB->[dict get $map VNB] VGND->[dict get $map VGND]"]
}

proc run_tap_checks {} {
    set mag [file join $::repo tech inpulse__tap_1.mag]
    set dir [file join $::repo build tap]
    file mkdir $dir
    make_arrangements $mag $dir
    set results {}
    foreach which {taps array} {
        lappend results drc_$which [check_magic_drc $mag $dir $which]
        lappend results klayout_$which [check_klayout_drc $mag $dir $which]
    }
    lappend results template [check_template $mag $dir]
    lappend results rebuild [check_rebuild inpulse__tap_1]
    lappend results dc_ties [check_tap_ties [file join $dir ties]]
    lappend results lef [check_lef $mag $dir [file join $::repo lib lef inpulse__tap_1.lef]]
    lappend results lef_equal [check_file_equal [file join $dir inpulse__tap_1.lef] [file join $::repo lib lef inpulse__tap_1.lef] "LEF"]
    lappend results lef_size [check_lef_size [file join $dir inpulse__tap_1.lef] "CORE WELLTAP"]
    return $results
}

if {[info script] eq $argv0} {
    cd $::repo
    write_results [file join build tap checks.txt] inpulse__tap_1 [run_tap_checks]
}
