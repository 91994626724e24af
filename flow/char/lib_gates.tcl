# The committed Liberty of one cell at one corner through the gates of issue 12, one line each
# ("<gate>_<corner> ok|FAIL <detail>"): output limits (limits_check.tcl), constraint and pulse
# width tables against every recorded sweep point and the tightest midpoints simulated afresh
# (midpoint.tcl -fresh), input pins and event energies against the record (pin_check.tcl),
# and, for a pulsed latch at tt and ss, its transparent arcs against OpenSTA
# (transparent_check.tcl).
# usage: CHAR_PEX=<extracted netlist> tclsh flow/char/lib_gates.tcl <cell> <corner>
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
lassign $argv cell corner
set lib lib/liberty/${cell}__$corner.lib
set log build/libcheck/$cell.$corner
file mkdir build/libcheck

# runs a check, keeps its output in a log; "ok <its last line>" or "FAIL <its first failing line>"
proc gate {name logfile args} {
    set rc [catch {exec {*}$args > $logfile 2>@1}]
    set f [open $logfile r]; set lines [split [string trim [read $f]] \n]; close $f
    if {$rc} {
        set why [lsearch -inline -regexp $lines {FAIL|OPTIMISTIC|rror}]
        return "$name FAIL [expr {$why eq "" ? [lindex $lines end] : $why}] (see $logfile)"
    }
    return "$name ok [lindex $lines end]"
}

puts [gate limits_$corner $log.limits.log tclsh flow/char/limits_check.tcl $lib]
puts [gate midpoint_$corner $log.midpoint.log tclsh flow/char/midpoint.tcl $cell $corner $lib lib/liberty/${cell}__$corner.res -fresh]
foreach what {pins energy} {
    puts [gate ${what}_$corner $log.$what.log tclsh flow/char/pin_check.tcl $what $cell $corner $lib lib/liberty/${cell}__$corner.res]
}
set ip [interp create]
$ip eval {set spec [dict create]}
$ip eval [list source cells/$cell/spec.tcl]
if {[$ip eval {dict exists $spec transparent_check}] && $corner ne "ff_n40C_1v95"} {
    puts [gate transparent_$corner $log.transparent.log tclsh flow/char/transparent_check.tcl $cell $corner $lib $env(CHAR_PEX)]
}
interp delete $ip
