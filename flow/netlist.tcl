# Canonical form of a Magic-extracted SPICE netlist (sourced by flow/extract.tcl inside Magic,
# and by flow/char/charlib.tcl in tclsh).
#
# Magic writes the coupling capacitors of an extraction in an order that changes from run to run,
# and a two-terminal element either way round. ngspice builds its matrix in element order, so the
# same cell gave results that differ in the 5th-6th digit from one extraction to the next. In the
# canonical form every R and C has its two nodes in sorted order, the R and C lines of each
# subcircuit are sorted and renumbered (R0.., C0..), and every other line keeps its place.

# one element per line: a "+" continuation joined to the line before it
proc netlist_joined_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# an R or C line without its name, nodes in sorted order; "" for any other line
proc netlist_two_terminal_key {line} {
    if {![regexp -nocase {^([rc])\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> kind a b rest]} { return "" }
    return "[string toupper $kind] [lsort [list $a $b]] $rest"
}

proc canonical_netlist_text {text} {
    set out {}
    set body {}
    foreach line [netlist_joined_lines $text] {
        set key [netlist_two_terminal_key $line]
        if {$key ne ""} {
            lappend body $key
            continue
        }
        if {[string match -nocase ".ends*" $line]} {
            set out [concat $out [netlist_numbered [lsort $body]]]
            set body {}
        }
        lappend out $line
    }
    if {[llength $body]} { error "netlist: R or C lines outside a .subckt ... .ends" }
    return [join $out \n]
}

# R lines first, then C lines, each numbered from 0 in its sorted order
proc netlist_numbered {keys} {
    set out {}
    foreach kind {R C} {
        set n 0
        foreach k $keys {
            if {[string index $k 0] ne $kind} continue
            lappend out "$kind$n [string range $k 2 end]"
            incr n
        }
    }
    return $out
}

proc canonical_netlist_file {path} {
    set f [open $path r]; set text [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [canonical_netlist_text $text]; close $f
}

# Magic's .ext file lists the coupling capacitors ("cap" lines) in an order that follows the
# memory layout of the run (it changes with the number of environment variables, among others).
# extresist and ext2spice sum them in that order, so a node's capacitance could differ in its
# last printed digit from one run to the next (sub4_1: 0.09594f or 0.09595f on one node, which
# moved one Liberty value at tt and one at ss). Sorting the cap lines in place, before anything
# reads the file, makes the order, and so the sums, the same in every run: by value, smallest
# first (the order that adds small terms before large ones), equal values by their text.
proc ext_caps_sorted_text {text} {
    set lines [split $text \n]
    set slots [lsearch -all -regexp $lines {^cap }]
    set caps [lsort -real -index end [lsort [lmap i $slots {lindex $lines $i}]]]
    foreach i $slots c $caps { lset lines $i $c }
    return [join $lines \n]
}

proc sort_ext_caps {path} {
    set f [open $path r]; set text [read $f]; close $f
    set f [open $path w]; puts -nonewline $f [ext_caps_sorted_text $text]; close $f
}
