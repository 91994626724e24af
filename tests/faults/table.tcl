# Writes build/faults.md (make docs copies it to docs/faults.md) from the last `make check`: cell x damage -> the check that caught it
# (build/faults/*/*.txt), the planted lab faults (build/labs/*.planted.txt) and the smallest kit
# XOR area of each cell (build/xor.txt).
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
set kinds {spacing.magic spacing.klayout contact.lvs swap.lvs swap.func inner.lvs inner.func lef.lef}
set names {spacing.magic "spacing cut (Magic DRC)" spacing.klayout "spacing cut (KLayout DRC)"
    contact.lvs "only contact removed (LVS)" swap.lvs "inputs swapped (LVS)" swap.func "inputs swapped (function)"
    inner.lvs "inner node cut (LVS)" inner.func "inner node cut (function)" lef.lef "LEF pin moved (LEF check)"}

# the first line of a result file that matches the pattern ("" when none)
proc first_line {path {pattern ?*}} {
    if {[catch {open $path r} f]} { return "" }
    set lines [split [read $f] \n]; close $f
    return [lsearch -inline $lines $pattern]
}

set md "# Damage harness: what caught what\n\nMade by tests/faults/table.tcl from the last `make check`. Each damaged copy is made at check time\n(tests/faults/damage.tcl) and run through the normal check named in the column.\n\n"
append md "| cell | [join [lmap k $kinds {dict get $names $k}] { | }] |\n|---|[join [lmap k $kinds {string cat ---}] |]|\n"
foreach d [lsort [glob -nocomplain -type d build/faults/*]] {
    set cell [file tail $d]
    set row {}
    foreach k $kinds {
        set line [first_line [file join $d $k.txt]]
        if {[regexp { caught (.*)$} $line -> detail]} { lappend row "caught: [string range $detail 0 60]" } else { lappend row "**not caught**" }
    }
    append md "| $cell | [join $row { | }] |\n"
}

append md "\n## Planted lab faults (labs/*/planted.tcl, graded by the lab's own check.tcl)\n\n| lab | result |\n|---|---|\n"
foreach f [lsort [glob -nocomplain build/labs/*.planted.txt]] {
    set line [first_line $f "planted *"]
    if {$line eq ""} { set line "**did not run**" }
    append md "| [file rootname [file rootname [file tail $f]]] | [string map {| /} $line] |\n"
}

append md "\n## No cell equals a kit cell (flow/xor_kit.py: diff, poly, li1, met1; four orientations)\n\n"
append md "Smallest XOR area against every sky130_fd_sc_hd cell of the same width (0 would be a copy).\n\n| cell | result |\n|---|---|\n"
set xor {}
catch {set f [open build/xor.txt r]; set xor [split [string trim [read $f]] \n]; close $f}
foreach line $xor {
    if {[regexp {^(\S+) (.*)$} $line -> cell rest]} { append md "| $cell | $rest |\n" }
}
set f [open build/faults.md w]; puts -nonewline $f $md; close $f
