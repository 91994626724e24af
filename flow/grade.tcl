# Lab grading, shared by labs/*/check.tcl. A lab config dict names the reference cell, the
# margin to measure and its pass band. Every item is scored on its own; a broken input gives a
# clear message and a zero for that item, never a crash. All work happens in a fresh folder
# under build/grades/; the grade is printed and written there as grade.json.
source [file join [file dirname [file normalize [info script]]] checks.tcl]
source [file join $::flowdir func.tcl]

proc json_str {s} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\""
}

proc grade_items_json {items total max} {
    set parts {}
    foreach {name pts maxp msg} $items {
        lappend parts "    {\"item\": [json_str $name], \"points\": $pts, \"max\": $maxp, \"message\": [json_str $msg]}"
    }
    return "{\n  \"score\": $total,\n  \"max\": $max,\n  \"items\": \[\n[join $parts ",\n"]\n  \]\n}\n"
}

# a usable layout: exists, parses as a Magic file, has geometry
proc layout_problem {mag} {
    if {![file exists $mag]} { return "file not found: $mag" }
    if {[catch {open $mag r} f]} { return "cannot read $mag" }
    set text [read $f]; close $f
    if {![string match "magic*" $text] || ![regexp {<< end >>} $text]} { return "not a Magic .mag file (garbled or truncated)" }
    if {[regexp {\nuse } $text]} { return "the layout must be one flat cell named after the skeleton; it instantiates subcells" }
    if {![regexp {\nrect } $text]} { return "the layout is empty" }
    if {![regexp {FIXED_BBOX} $text]} { return "no FIXED_BBOX property (the skeleton's cell boundary was removed)" }
    return ""
}

proc points {result max} { expr {[lindex $result 0] eq "ok" ? $max : 0} }

# config key `only`: grade just these items (the planted faults need only the items they target)
proc wanted {config item} {
    expr {![dict exists $config only] || $item in [dict get $config only]}
}

# Results the per-cell checks (flow/check_cell.tcl) already have for this very layout: env
# GRADE_REUSE names their folder, build/<cell>/, which holds checks.txt, the digest of the .mag
# they checked (checked.md5) and its extraction. Returns a dict grader-item -> {status detail},
# empty unless the digest equals the graded file's.
proc reusable_checks {mag} {
    if {![info exists ::env(GRADE_REUSE)]} { return {} }
    set dir $::env(GRADE_REUSE)
    if {[catch {
        set f [open [file join $dir checked.md5] r]; set sum [string trim [read $f]]; close $f
        set f [open [file join $dir checks.txt] r]; set lines [split [read $f] \n]; close $f
    }]} { return {} }
    if {$sum ne [lindex [exec md5sum $mag] 0]} { return {} }
    set names {drc_taps drc_magic_taps klayout_taps drc_klayout_taps drc_array drc_magic_array
               klayout_array drc_klayout_array lvs lvs func_tt function_tt func_ss function_ss}
    set r [dict create]
    foreach l $lines {
        if {[regexp {^(\S+) (ok|FAIL) (.*)$} $l -> n st detail] && [dict exists $names $n]} {
            dict set r [dict get $names $n] [list $st "$detail (per-cell check of this layout)"]
        }
    }
    if {[dict size $r] != 7} { return {} }
    dict set r pex [file join $dir [file rootname [file tail $mag]].pex.spice]
    return $r
}

# a margin inside its pass band, the edges included
proc in_band {v lo hi} { return [expr {$v >= $lo && $v <= $hi}] }

proc grade_lab {config mag} {
    set ref [dict get $config cell]
    set work [file join $::repo build grades [dict get $config lab].[pid]]
    file delete -force $work
    file mkdir $work
    set items {}
    set problem [layout_problem $mag]
    set m [file join $work $ref.mag]
    set done [expr {$problem eq "" ? [reusable_checks $mag] : {}}]
    if {$problem eq ""} { file copy -force $mag $m }
    # extract first: a layout without transistors earns nothing, not even for DRC, area, function
    # or margin (nothing to simulate)
    if {$problem eq "" && [dict size $done] == 0} {
        extract_cell $m $work
        set devs [check_devices [file join $work $ref.lvs.spice]]
        if {![regexp {devices: ([1-9]\d*) transistors} [lindex $devs 1]]} {
            set empty "the layout has no transistors"
        }
    }
    # DRC, both decks, both arrangements
    foreach which {taps array} {
        foreach {deck proc} {magic check_magic_drc klayout check_klayout_drc} {
            set item drc_${deck}_$which
            if {![wanted $config $item]} continue
            if {$problem ne ""} { lappend items $item 0 1 $problem; continue }
            if {[info exists empty]} { lappend items $item 0 1 $empty; continue }
            if {[dict exists $done $item]} {
                set r [dict get $done $item]
            } else {
                if {![file exists [file join $work ${ref}_taps.mag]]} { make_arrangements $m $work }
                set r [$proc $m $work $which]
            }
            lappend items $item [points $r 1] 1 [lindex $r 1]
        }
    }
    # LVS against the reference schematic
    if {![wanted $config lvs]} {
    } elseif {$problem ne ""} {
        lappend items lvs 0 2 $problem
    } elseif {[dict exists $done lvs]} {
        set r [dict get $done lvs]
        lappend items lvs [points $r 2] 2 [lindex $r 1]
    } else {
        set r [check_lvs $m $work [file join $::repo cells $ref $ref.cdl] $ref]
        lappend items lvs [points $r 2] 2 [lindex $r 1]
    }
    set pex [expr {[dict exists $done pex] ? [dict get $done pex] : [file join $work $ref.pex.spice]}]
    foreach corner {tt ss} {
        if {![wanted $config function_$corner]} continue
        if {$problem ne ""} { lappend items function_$corner 0 2 $problem; continue }
        if {[info exists empty]} { lappend items function_$corner 0 2 $empty; continue }
        if {[dict exists $done function_$corner]} {
            set r [dict get $done function_$corner]
        } else {
            set r [check_function $ref $corner $pex]
        }
        lappend items function_$corner [points $r 2] 2 [lindex $r 1]
    }
    # margin
    set mname [dict get $config margin_name]
    if {![wanted $config $mname]} {
    } elseif {$problem ne ""} {
        lappend items $mname 0 2 $problem
    } elseif {[info exists empty]} {
        lappend items $mname 0 2 $empty
    } elseif {[catch {[dict get $config margin_proc] $ref $pex $work} v]} {
        lappend items $mname 0 2 "$mname not measurable: $v"
    } else {
        lassign [dict get $config margin_band] lo hi
        lappend items $mname [expr {[in_band $v $lo $hi] ? 2 : 0}] 2 [format "%s = %.4f %s, pass band %s..%s" $mname $v [dict get $config margin_unit] $lo $hi]
    }
    # area against the nearest kit cell
    lassign [dict get $config kit_ref] kit kitsites
    if {![wanted $config area]} {
    } elseif {$problem ne ""} {
        lappend items area 0 1 $problem
    } elseif {[info exists empty]} {
        lappend items area 0 1 $empty
    } else {
        set sites [cell_sites $m]
        lappend items area [expr {$sites <= $kitsites}] 1 [format "%.0f sites against %s %d sites" $sites $kit $kitsites]
    }
    set total 0; set max 0
    foreach {n p mx msg} $items { incr total $p; incr max $mx }
    set json [grade_items_json $items $total $max]
    set f [open [file join $work grade.json] w]; puts -nonewline $f $json; close $f
    return [list $total $max $items [file join $work grade.json]]
}

proc print_grade {result} {
    lassign $result total max items json
    foreach {n p mx msg} $items {
        puts [format "%-20s %d/%d  %s" $n $p $mx [expr {$p == $mx ? $msg : "FAIL: $msg"}]]
    }
    puts "grade: $total/$max  ($json)"
}
