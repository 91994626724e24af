# Writes docs/faults.md: cell x damage -> the check that caught it, from build/faults/*/*.txt.
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
set kinds {spacing.magic spacing.klayout contact.lvs swap.lvs swap.func inner.lvs inner.func lef.lef}
set names {spacing.magic "spacing cut (Magic DRC)" spacing.klayout "spacing cut (KLayout DRC)"
    contact.lvs "only contact removed (LVS)" swap.lvs "inputs swapped (LVS)" swap.func "inputs swapped (function)"
    inner.lvs "inner node cut (LVS)" inner.func "inner node cut (function)" lef.lef "LEF pin moved (LEF check)"}
set md "# Damage harness: what caught what\n\nMade by tests/faults/table.tcl from the last `make check`. Each damaged copy is made at check time\n(tests/faults/damage.tcl) and run through the normal check named in the column.\n\n"
append md "| cell | [join [lmap k $kinds {dict get $names $k}] { | }] |\n|---|[join [lmap k $kinds {string cat ---}] |]|\n"
foreach d [lsort [glob -nocomplain -type d build/faults/*]] {
    set cell [file tail $d]
    set row {}
    foreach k $kinds {
        set line ""
        catch {set f [open [file join $d $k.txt] r]; set line [gets $f]; close $f}
        if {[regexp { caught (.*)$} $line -> detail]} { lappend row "caught: [string range $detail 0 60]" } else { lappend row "**not caught**" }
    }
    append md "| $cell | [join $row { | }] |\n"
}
set f [open docs/faults.md w]; puts -nonewline $f $md; close $f
