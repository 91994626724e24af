# netgen LVS of an extracted netlist against a hand-written CDL.
# usage: tclsh flow/lvs.tcl LAYOUT_SPICE REF_CDL CELL REPORT
# exit 0 only when netgen reports "Circuits match uniquely" with no property errors.
source [file join [file dirname [file normalize [info script]]] guard.tcl]
proc run_lvs {layout ref cell report} {
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    file delete $report
    catch {exec timeout $::hang_guard netgen -batch lvs "$layout $cell" "$ref $cell" $setup $report >& $report.log}
    if {![file exists $report]} { return "no report" }
    set f [open $report r]; set text [read $f]; close $f
    # the verdict is netgen's last "Final result" line; pin-matching failures count as mismatch
    set final ""
    foreach {- v} [regexp -all -inline {Final result: ([^\n]*)} $text] { set final $v }
    if {[regexp {Netlists do not match|failed pin matching} $text] || ![string match "Circuits match uniquely*" $final]} {
        return "circuits do not match[expr {$final ne "" ? " ($final)" : ""}]"
    }
    if {[regexp {Property errors were found} $text]} { return "property errors" }
    return ok
}
if {[info script] eq $argv0} {
    set r [run_lvs {*}$argv]
    puts "lvs [lindex $argv 2]: $r"
    exit [expr {$r ne "ok"}]
}
