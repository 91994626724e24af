# Checks of the leakage characterization (tests/run.tcl asserts them in make check):
#   liberty_when_gaps  a Liberty file: every leakage `when` names every input and output pin of
#                      the cell, and no state appears twice
#   leak_deck_gaps     the leakage part of a session deck: gmin set to leak_gmin before its
#                      transient and restored after, two averaging windows per state, and the
#                      part last in the deck (no other part's transient runs with its gmin)
#   leak_model_gaps    a cell's leakage states: every combination of its independent inputs
#                      visited, every stored bit at 0 and at 1, every input and output named
#
# usage: tclsh flow/char/leak_check.tcl <file.lib> ...   (prints the gaps, exits 1 if any)

# {cell inputs outputs whens} of the first cell in a Liberty text
proc liberty_leak_view {text} {
    if {![regexp {cell \("([^"]+)"\)} $text -> cell]} { error "no cell in the Liberty text" }
    set dirs [dict create input {} output {}]
    foreach {- pin dir} [regexp -all -inline {pin \("([^"]+)"\) \{\s*direction : "(input|output)";} $text] {
        dict lappend dirs $dir $pin
    }
    set whens [lmap {- w} [regexp -all -inline {leakage_power \(\) \{[^\}]*?when : "([^"]*)";} $text] {set w}]
    return [list $cell [dict get $dirs input] [dict get $dirs output] $whens]
}

# the pins a `when` names (each term a pin or !pin)
proc when_pins {when} {
    return [lmap term [split $when &] {string trimleft [string trim $term] !}]
}

proc liberty_when_gaps {path} {
    set f [open $path r]; set text [read $f]; close $f
    lassign [liberty_leak_view $text] cell ins outs whens
    set gaps {}
    if {![llength $whens]} { lappend gaps "$cell: no leakage state" }
    foreach w $whens {
        set named [when_pins $w]
        set missing [lmap p [concat $ins $outs] {expr {$p in $named ? [continue] : $p}}]
        if {[llength $missing]} { lappend gaps "$cell: when \"$w\" omits [join $missing {, }]" }
    }
    if {[llength [lsort -unique $whens]] != [llength $whens]} { lappend gaps "$cell: a leakage state appears twice" }
    return $gaps
}

# gaps of the leakage part of deck text (tran and option lines in order), nstates its states
proc leak_deck_gaps {text nstates} {
    set lines [split $text \n]
    set g [lsearch -exact $lines "option gmin=$::leak_gmin"]
    if {$g < 0} { return [list "no `option gmin=$::leak_gmin` in the deck"] }
    set gaps {}
    set trans [lsearch -all -regexp $lines {^tran }]
    set after [lmap i $trans {expr {$i > $g ? $i : [continue]}}]
    if {[llength $after] != 1} { lappend gaps "[llength $after] transients run with gmin $::leak_gmin (the leakage transient only: 1)" }
    set r [lsearch -exact $lines "option gmin=$::spice_gmin"]
    if {$r < $g || ($r < [lindex $after end])} { lappend gaps "gmin not restored to $::spice_gmin after the leakage transient" }
    if {[lsearch -exact [lrange $lines 0 $g] "option gmin=$::spice_gmin"] >= 0} { lappend gaps "gmin set before the leakage part" }
    set w1 [llength [lsearch -all -regexp $lines {^meas tran m_l avg i\(vdd\)}]]
    set w2 [llength [lsearch -all -regexp $lines {^meas tran m_k avg i\(vdd\)}]]
    set res [llength [lsearch -all -regexp $lines {^echo RES L\.}]]
    if {$w1 != $nstates || $w2 != $nstates || $res != $nstates} {
        lappend gaps "$nstates states but $w1 last-tenth and $w2 tenth-before windows, $res results"
    }
    return $gaps
}

# gaps of a leakage model m (charlib leak_explore) against the cell's spec inputs and outputs
proc leak_model_gaps {m inputs outputs} {
    lassign [leak_explore $m] steps order
    set gaps {}
    set combos [dict create]
    set bitvals [dict create]
    foreach st $order {
        lassign $st n cur bits
        dict set combos [dict values $cur] 1
        set i 0
        foreach b $bits { dict set bitvals $i.$b 1; incr i }
        set named [lmap t [leak_terms $m $cur $bits] {string trimleft $t !}]
        foreach p [concat $inputs $outputs] {
            if {$p ni $named} { lappend gaps "state [join [leak_terms $m $cur $bits] &] omits $p" }
        }
    }
    set npins [llength [dict get $m pins]]
    if {[dict size $combos] != (1 << $npins)} {
        lappend gaps "[dict size $combos] of [expr {1 << $npins}] combinations of [join [dict get $m pins] {, }] visited"
    }
    for {set i 0} {$i < [llength [dict get $m bits]]} {incr i} {
        foreach v {0 1} {
            if {![dict exists $bitvals $i.$v]} { lappend gaps "stored bit $i never $v" }
        }
    }
    return [lsort -unique $gaps]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set bad 0
    foreach path $argv {
        set gaps [liberty_when_gaps $path]
        puts "[file tail $path]: [expr {[llength $gaps] ? "[llength $gaps] gaps" : "ok"}]"
        foreach g $gaps { puts "  $g"; set bad 1 }
    }
    exit $bad
}
