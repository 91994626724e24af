# Planted fault for resim.tcl: copies a Liberty with the re-simulated delay (clock -> first
# output, cell_rise, middle table point) halved and checks that resim.tcl rejects the copy.
# usage: tclsh flow/char/fault_halve.tcl <cell> <lib>
# exits 0 when the damaged copy is caught (resim fails), 1 otherwise.
# scratch: build/char/fault/<cell>.halved.lib
source [file join [file dirname [file normalize [info script]]] resim.tcl]

proc halve_copy {cell lib out} {
    set spec [read_spec $cell]
    set c [char_settings $spec tt_025C_1v80]
    lassign [dict get $c outputs] o pol
    set clock [dict get $c clock]
    set f [open $lib r]; set text [read $f]; close $f
    set i [string first "pin (\"$o\")" $text]
    set j [string first "related_pin : \"$clock\";\n                timing_type : \"rising_edge\"" $text $i]
    set k [string first "cell_rise" $text $j]
    set v0 [string first "values(" $text $k]
    set v1 [string first ");" $text $v0]
    set vals [string range $text $v0 $v1]
    set rows [regexp -all -inline {"[^"]+"} $vals]
    set a [expr {[llength $rows]/2}]
    set row [split [string trim [lindex $rows $a] \"] ,]
    set b [expr {[llength $row]/2}]
    lset row $b [format " %.4f" [expr {[string trim [lindex $row $b]]/2.0}]]
    if {$b == 0} { lset row 0 [string trim [lindex $row 0]] }
    set newrow "\"[join $row ,]\""
    set rows [lreplace $rows $a $a $newrow]
    # rebuild the values() text with the original separators
    set n 0
    set newvals [regsub -all {"[^"]+"} $vals \x01]
    foreach r $rows { set newvals [string replace $newvals [string first \x01 $newvals] [string first \x01 $newvals] $r] }
    set text [string replace $text $v0 $v1 $newvals]
    file mkdir [file dirname $out]
    set f [open $out w]; puts -nonewline $f $text; close $f
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    lassign $argv cell lib
    set out [file join $::repo_dir build char fault $cell.halved.lib]
    halve_copy $cell $lib $out
    # the table point's fresh delay from resim.tcl's run on the intact file, when it has one
    set ::resim_reuse 1
    if {[catch {resim $cell $out} ok]} { puts "error: $ok"; exit 1 }
    if {$ok} { puts "fault_halve $cell: NOT caught"; exit 1 }
    puts "fault_halve $cell: halved delay caught"
    exit 0
}
