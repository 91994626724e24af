# Makes damaged copies of a cell (never committed; they live in build/faults/) and runs the normal
# checks on them. Each damage must be caught by the check named in its row.
source [file join [file dirname [file normalize [info script]]] .. .. flow checks.tcl]
source [file join $::flowdir func.tcl]

# --- reading the .mag text (internal units) -----------------------------------
proc mag_rects {mag layer} {
    set f [open $mag r]; set lines [split [read $f] \n]; close $f
    set out {}; set cur ""
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $l -> a b c d]} {
            lappend out [list $a $b $c $d]
        }
    }
    return $out
}
proc mag_label_rect {mag name} {
    set f [open $mag r]; set text [read $f]; close $f
    foreach l [split $text \n] {
        if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> layer a b c d n] && $n eq $name} {
            return [list $a $b $c $d]
        }
    }
    return {}
}
proc overlaps {r s} {
    lassign $r a b c d; lassign $s e f g h
    expr {$a < $g && $e < $c && $b < $h && $f < $d}
}
proc bloat {r d} { lassign $r a b c e; list [expr {$a-$d}] [expr {$b-$d}] [expr {$c+$d}] [expr {$e+$d}] }

# a square placed 0.10 um from a rail, below the layer's spacing rule (li1 0.17, met1 0.14),
# where nothing else of that layer is within the rule: tried on li1 and met1 near both rails
proc spacing_cut_ops {mag} {
    set w [mag_width $mag]
    # layer, square size, spacing rule (internal units), square y range near VGND / VPWR
    foreach {layer size rule ylo yhi} {
        locali 34 34 37 71   locali 34 34 473 507
        metal1 34 28 68 102  metal1 34 28 442 476
    } {
        set rects [mag_rects $mag $layer]
        for {set x 20} {$x + $size <= $w - 20} {incr x 2} {
            set sq [list $x $ylo [expr {$x+$size}] $yhi]
            set clear 1
            foreach r $rects {
                # the rails themselves are the neighbours the cut is meant to violate
                if {[lindex $r 3] <= 48 || [lindex $r 1] >= 496} continue
                if {[overlaps [bloat $sq $rule] $r]} { set clear 0; break }
            }
            if {$clear} { return [list [list paint $layer {*}$sq]] }
        }
    }
    error "no free place for a spacing cut in $mag"
}

# the poly contact under an input pin: the only contact joining that pin to its gate
proc contact_cut_ops {mag spec} {
    foreach pin [dict get $spec inputs] {
        set lr [mag_label_rect $mag $pin]
        if {$lr eq ""} continue
        foreach pc [mag_rects $mag polycont] {
            if {[overlaps $pc $lr]} { return [list [list erase polycont {*}$pc]] }
        }
    }
    error "no input pin of $mag sits on a poly contact"
}

# damaged copies live in build/faults/<cell>/<kind>[.<check>]; the check in the name keeps two
# runs of one damage (say swap.lvs and swap.func under make -j) out of each other's folder
set ::damage_suffix ""
proc damaged_copy {mag kind ops} {
    set cell [file rootname [file tail $mag]]
    set dir [file join $::repo build faults $cell $kind$::damage_suffix]
    file delete -force $dir
    file mkdir $dir
    set ::env(OPS) $ops
    set err [magic_run damage_mag.tcl $mag $dir]
    if {![file exists [file join $dir $cell.mag]]} { error "no damaged copy of $cell written: $err (see $dir.log)" }
    return [file join $dir $cell.mag]
}

# swap the names of two input labels (ports keep their numbers)
proc swapped_copy {mag a b} {
    set cell [file rootname [file tail $mag]]
    set dir [file join $::repo build faults $cell swap$::damage_suffix]
    file delete -force $dir; file mkdir $dir
    set f [open $mag r]; set text [read $f]; close $f
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^flabel } $l]} {
            if {[regexp " $a\$" $l]} { set l [regsub " $a\$" $l " $b"] } elseif {[regexp " $b\$" $l]} { set l [regsub " $b\$" $l " $a"] }
        }
        lappend out $l
    }
    set f [open [file join $dir $cell.mag] w]; puts -nonewline $f [join $out \n]; close $f
    return [file join $dir $cell.mag]
}

proc moved_pin_lef {lef pin out {d 0.5}} {
    set f [open $lef r]; set text [read $f]; close $f
    set lines {}; set in 0; set done 0
    foreach l [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $l -> p]} { set in [expr {$p eq $pin}] }
        if {$in && !$done && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> pre a b c post2 post]} {
            set l [format "%s%.3f %s %.3f %s%s" $pre [expr {$a+$d}] $b [expr {$c+$d}] $post2 $post]
            set done 1
        }
        lappend lines $l
    }
    set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
    return $out
}

# --- the damage runs -------------------------------------------------------------
# each returns {caught detail}: caught=1 when the named check reports FAIL for the reason the
# damage must cause (a rule name, an LVS mismatch, logic-level mismatches, a LEF pin shape); a
# FAIL for any other reason, a tool that did not run or crashed, is not a catch
set ::expected_reason {
    spacing.magic   {[(,] (?:li\.3|m1\.2) [0-9]+[,)]|\((?:li\.3|m1\.2) [0-9]+[,)]}
    spacing.klayout {[(,] (?:li\.3|m1\.2) [0-9]+[,)]|\((?:li\.3|m1\.2) [0-9]+[,)]}
    contact.lvs     {circuits do not match|property errors}
    swap.lvs        {circuits do not match|property errors}
    inner.lvs       {circuits do not match|property errors}
    swap.func       {[0-9]+ mismatches, first: step}
    inner.func      {[0-9]+ mismatches, first: step}
    lef.lef         {pin \S+ shapes differ}
}
# a cell whose outputs are pulses (spec pulse_check) reports its function mismatches as pulse
# problems (a missing pulse, pulses out of order or overlapping), which count as logic mismatches
proc expected_reason {kind} {
    set want [dict get $::expected_reason $kind]
    if {[string match *.func $kind] && [dict exists [load_spec $::damage_cell] pulse_check]} {
        set want {[0-9]+ mismatches, first: (?:step|pulse: \S+ period)}
    }
    return $want
}
proc caught {r} {
    set want [expected_reason $::damage_kind]
    return [expr {[lindex $r 0] eq "FAIL" && [regexp $want [lindex $r 1]]}]
}

proc damage_spacing {cell check} {
    set mag [file join $::repo cells $cell $cell.mag]
    set bad [damaged_copy $mag spacing [spacing_cut_ops $mag]]
    set dir [file dirname $bad]
    make_arrangements $bad $dir
    if {$check eq "magic"} { set r [check_magic_drc $bad $dir taps] } else { set r [check_klayout_drc $bad $dir taps] }
    return [list [caught $r] [lindex $r 1]]
}

proc damage_contact {cell} {
    set spec [load_spec $cell]
    set mag [file join $::repo cells $cell $cell.mag]
    set bad [damaged_copy $mag contact [contact_cut_ops $mag $spec]]
    set dir [file dirname $bad]
    extract_cell $bad $dir
    set r [check_lvs $bad $dir [file join $::repo cells $cell $cell.cdl] $cell]
    return [list [caught $r] [lindex $r 1]]
}

proc damage_swap {cell check} {
    set spec [load_spec $cell]
    lassign [spec_get $spec swap_pair [lrange [dict get $spec inputs] 0 1]] a b
    set mag [file join $::repo cells $cell $cell.mag]
    set bad [swapped_copy $mag $a $b]
    return [run_on_damaged $cell $bad $check]
}

# the spec's inner_cut rectangles (um) as erase operations in internal units
proc inner_cut_ops {spec} {
    set ops {}
    foreach op [dict get $spec inner_cut] {
        lassign $op layer x0 y0 x1 y1
        lappend ops [list erase $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v*200)}}]]
    }
    return $ops
}

proc damage_inner {cell check} {
    set spec [load_spec $cell]
    set mag [file join $::repo cells $cell $cell.mag]
    set bad [damaged_copy $mag inner [inner_cut_ops $spec]]
    return [run_on_damaged $cell $bad $check]
}

proc run_on_damaged {cell bad check} {
    set dir [file dirname $bad]
    extract_cell $bad $dir
    if {$check eq "lvs"} {
        set r [check_lvs $bad $dir [file join $::repo cells $cell $cell.cdl] $cell]
    } else {
        set r [check_function $cell tt [file join $dir $cell.pex.spice]]
    }
    return [list [caught $r] [lindex $r 1]]
}

proc damage_lef {cell} {
    set spec [load_spec $cell]
    set mag [file join $::repo cells $cell $cell.mag]
    set dir [file join $::repo build faults $cell lef$::damage_suffix]
    file delete -force $dir; file mkdir $dir
    set bad [moved_pin_lef [file join $::repo lib lef $cell.lef] [lindex [dict get $spec inputs] 0] [file join $dir moved.lef]]
    set r [check_lef $mag $dir $bad]
    return [list [caught $r] [lindex $r 1]]
}

if {[info script] eq $argv0} {
    cd $::repo
    lassign $argv cell kind check
    set ::damage_suffix .$check
    set ::damage_kind $kind.$check
    set ::damage_cell $cell
    switch $kind {
        spacing { set r [damage_spacing $cell $check] }
        contact { set r [damage_contact $cell] }
        swap    { set r [damage_swap $cell $check] }
        inner   { set r [damage_inner $cell $check] }
        lef     { set r [damage_lef $cell] }
    }
    set line "$cell $kind $check [expr {[lindex $r 0] ? "caught" : "MISSED"}] [lindex $r 1][expr {[lindex $r 0] ? "" : " (expected: [expected_reason $::damage_kind])"}]"
    puts $line
    set f [open [file join build faults $cell $kind.$check.txt] w]; puts $f $line; close $f
}
