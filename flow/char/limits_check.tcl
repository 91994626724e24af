# Output limits of a Liberty file: every output pin states max_transition 1.5 (the kit's value) and
# a max_capacitance within its load index, and no transition table of the pin exceeds
# max_transition at any load up to max_capacitance (at the index loads and at max_capacitance
# itself, linear between index points), for any input slew.
# usage: tclsh flow/char/limits_check.tcl file.lib ...   (exit 1 and a reason on the first failure)
source [file join [file dirname [file dirname [file normalize [info script]]]] liberty_read.tcl]

set ::kit_max_transition 1.5

proc output_pins {text} {
    set pins {}
    foreach {- name} [regexp -all -inline {pin \("([^"]+)"\)} $text] {
        set g [pin_group $text $name]
        if {[regexp {direction : "output"} $g]} { lappend pins $name $g }
    }
    return $pins
}

# every {index_2 rows} of the pin's rise_transition and fall_transition tables
proc transition_tables {pintext} {
    set out {}
    foreach {- body} [regexp -all -inline {(?:rise|fall)_transition \([^)]*\) \{([^\}]*)\}} $pintext] {
        regexp {index_2\("([^"]*)"\)} $body -> i2
        regexp {values\((.*)\)} $body -> vals
        set rows [lmap r [regexp -all -inline {"[^"]+"} $vals] {split [string trim $r \"] ,}]
        lappend out [list [split $i2 ,] $rows]
    }
    return $out
}

# transition (ns) of one table row at load x (pF), linear between index points
proc row_at {loads row x} {
    for {set j 1} {$j < [llength $loads]} {incr j} {
        set x0 [lindex $loads $j-1]; set x1 [lindex $loads $j]
        if {$x <= $x1 + 1e-12} {
            set v0 [lindex $row $j-1]; set v1 [lindex $row $j]
            return [expr {$v0 + ($v1-$v0)*($x-$x0)/($x1-$x0)}]
        }
    }
    return [lindex $row end]
}

# "" if the pin keeps its limits, else the reason
proc pin_limit_fault {name g} {
    set stated [lib_scalar $g max_transition]
    set mt [expr {$stated eq "" ? $::kit_max_transition : $stated}]
    set mc [lib_scalar $g max_capacitance]
    if {$mc eq ""} { return "$name: no max_capacitance" }
    set tables [transition_tables $g]
    if {![llength $tables]} { return "$name: no transition table" }
    foreach tb $tables {
        lassign $tb loads rows
        set loads [lmap x $loads {string trim $x}]
        if {$mc > [lindex $loads end] + 1e-9} { return "$name: max_capacitance $mc pF beyond the table's last load [lindex $loads end] pF" }
        foreach row $rows {
            foreach x [concat [lmap l $loads {expr {$l <= $mc ? $l : [continue]}}] $mc] {
                set v [row_at $loads $row $x]
                if {$v > $mt + 1e-9} { return "$name: transition [format %.4f $v] ns at [format %.6f $x] pF exceeds max_transition $mt ns" }
            }
        }
    }
    if {$stated eq "" || $stated > $::kit_max_transition} { return "$name: max_transition '$stated' is not stated or above $::kit_max_transition ns" }
    return ""
}

if {[info script] eq $argv0} {
    set bad 0
    foreach f $argv {
        set text [lib_text $f]
        set n 0
        foreach {name g} [output_pins $text] {
            incr n
            set why [pin_limit_fault $name $g]
            if {$why ne ""} { puts "limits FAIL [file tail $f] $why"; set bad 1 }
        }
        if {$n == 0} { puts "limits FAIL [file tail $f] no output pin"; set bad 1 }
    }
    if {!$bad} { puts "limits ok [llength $argv] file(s): every output within max_transition up to max_capacitance" }
    exit $bad
}
