# Edits of Liberty text for the tests of the gates (tests/faults/liberty_gates.tcl,
# gate_limits.tcl): spans of pin groups, a function applied to the values of named tables, copies.
# Needs flow/liberty_read.tcl (group_span).
# span of pin p's group
proc pin_span {text p} {
    set i [string first "pin (\"$p\")" $text]
    if {$i < 0} { error "no pin $p" }
    return [group_span $text $i]
}

# text with f applied (a command prefix taking and returning a value list) to every values()
# of the named tables inside [a, b] whose timing group matches the regexp `want`
proc map_tables {text a b want tables f} {
    set out [string range $text 0 $a-1]
    set seg [string range $text $a $b]
    set res ""
    set pos 0
    while {[set i [string first "timing ()" $seg $pos]] >= 0} {
        lassign [group_span $seg $i] s e
        set g [string range $seg $i $e]
        if {[regexp $want $g]} {
            foreach tb $tables {
                # (\x7b, \x7d: the group's braces, kept out of the proc body's brace count)
                set re "\\s$tb \\(\[^)\]*\\) \x7b\[^\x7d\]*?values\\((\[^;\]*)\\);"
                # every such table, last first so that the earlier indices stay valid
                set found [regexp -all -indices -inline $re $g]
                for {set n [expr {[llength $found] - 1}]} {$n > 0} {incr n -2} {
                    lassign [lindex $found $n] v0 v1
                    set vals [string range $g $v0 $v1]
                    set new [regsub -all {[-0-9.]+} $vals "\x02"]
                    foreach x [regexp -all -inline {[-0-9.]+} $vals] {
                        set i2 [string first "\x02" $new]
                        set new [string replace $new $i2 $i2 [format %.4f [{*}$f $x]]]
                    }
                    set g [string replace $g $v0 $v1 $new]
                }
            }
        }
        append res [string range $seg $pos $i-1] $g
        set pos [expr {$e + 1}]
    }
    append res [string range $seg $pos end]
    return "$out$res[string range $text $b+1 end]"
}

proc scale {k x} { return [expr {$k*$x}] }

proc write_copy {name text} {
    set f [open $::work/$name w]; puts -nonewline $f $text; close $f
    return $::work/$name
}

