# Planted lab faults: a damaged copy of a lab's reference cell must fail that lab's grader on the
# named items. Used by labs/*/planted.tcl; prints "planted <name> caught|MISSED <details>".
source [file join [file dirname [file normalize [info script]]] grade.tcl]
source [file join $::repo tests faults damage.tcl]

# config: the lab's grader config; bad: the damaged .mag; items: the items that must score 0
# GRADE_REUSE points at the reference's per-cell checks: the grader must see that the damaged copy
# is another file and check it afresh (a planted fault that passed would show a broken digest guard)
proc planted_run {name config bad items} {
    dict set config only $items
    set ::env(GRADE_REUSE) [file join $::repo build [dict get $config cell]]
    set result [grade_lab $config $bad]
    lassign $result total max graded
    set missed {}; set msgs {}
    foreach {n p mx msg} $graded {
        if {$n in $items} {
            # a zero counts only for the reason the fault must cause, never for a check that
            # did not run (a broken tool, a crash)
            if {$p != 0 || ![regexp [planted_reason $n [dict get $config margin_name]] $msg]} { lappend missed $n } else { lappend msgs "$n: $msg" }
        }
    }
    set verdict [expr {[llength $missed] == 0 && [llength $msgs] == [llength $items] ? "caught" : "MISSED"}]
    puts "planted $name $verdict grade $total/$max; [join $msgs {; }][expr {[llength $missed] ? "; not failed: $missed" : ""}]"
}

# the reason an item must fail for: LVS mismatches, logic-level mismatches, a measured margin
# outside its band, DRC rule names
proc planted_reason {item margin} {
    if {$item eq "lvs"} { return {circuits do not match|property errors} }
    if {[string match function_* $item]} { return {[0-9]+ mismatches, first: step} }
    # a margin measured outside its band, or a simulation that ran and found the pulse gone
    if {$item eq $margin} { return {= -?[0-9.]+ \S+, pass band|not measurable: (no \S+ pulse at|\S+ pulse peaks at)} }
    if {[string match drc_* $item]} { return {errors \([a-z0-9.]+ [0-9]+} }
    return {^$-never}
}

# the lab cell with the labels of its spec's swap_pair exchanged, in build/faults/<cell>/swap_planted
proc planted_swap_copy {cell} {
    lassign [dict get [load_spec $cell] swap_pair] a b
    set ::damage_suffix _planted
    return [swapped_copy [file join $::repo cells $cell $cell.mag] $a $b]
}
