# Constraint tables are never optimistic between their index points.
#
# usage: tclsh flow/char/midpoint.tcl <cell> <corner> <liberty> <record.res> [-fresh]
#
# Without -fresh: every setup/hold requirement the record holds (every constrained pin, kind and
# data edge, at every index point and every interval midpoint of the sweep) and every
# min_pulse_width requirement is compared with the Liberty's table interpolated at that point as
# STA interpolates (bilinear in clock and data slew); any table value below a requirement fails.
# No simulation: it proves how the tables were built from the measurements (and, run on an older
# Liberty, that its tables were optimistic).
# With -fresh: for every constrained pin and data edge (setup or hold), and for every pulse-width
# kind, the midpoint where the table's margin over the record is smallest is simulated afresh (one ngspice
# session for the cell and corner, the pins' own ties) and must not exceed the table either.
# Prints one line per compared point and ends with "midpoint ok ..." or "midpoint FAIL ...".
set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here pulse_char.tcl]
source [file join [file dirname $here] liberty_read.tcl]

# record -> dict deck -> dict key -> values
proc read_record {path} {
    set f [open $path r]; set text [read $f]; close $f
    set rec [dict create]
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^DECK (\S+) \S+$} $line -> cur]} { dict set rec $cur [dict create]; continue }
        if {[string match "RES *" $line]} { dict set rec $cur [lindex $line 1] [lrange $line 2 end] }
    }
    return $rec
}

# the constrained pins of a cell: {pin related edge deck swap variant}; variant names the
# settings of the runs that measured it (main, or the tied pin of a side session)
proc constrained_pins {c} {
    set type [dict get $c type]
    if {$type eq "pulse"} { return {} }
    set edge [expr {$type eq "ff" ? "rising" : "falling"}]
    set d [dict get $c data]
    set ck [expr {$type eq "sub" ? [lindex [dict get $c latches] 0] : [dict get $c clock]}]
    set pins [list [list $d $ck $edge char.sp 0 main]]
    foreach b [dict get $c data_bar] { lappend pins [list $b $ck $edge char.sp 1 main] }
    if {$type in {latch ff plat} && [dict exists $c tie]} {
        foreach pin [lsort [dict keys [dict get $c tie]]] {
            lassign [side_settings $c $pin] c2 parts
            if {"constraints" in $parts || "enable" in $parts} {
                lappend pins [list $pin $ck $edge side_$pin.sp 0 $pin]
            }
        }
    }
    return $pins
}

# requirement (ns) of a setup/hold sweep point in a session's results (the enable runs: the
# larger of the two starting values of Q)
proc recorded_requirement {res kind dir i j} {
    set keys [lsearch -all -inline -regexp [dict keys $res] "^B\\.$kind\\.$dir\\.$i\\.${j}(\\.\[01\])?\$"]
    if {![llength $keys]} { error "no recorded B.$kind.$dir.$i.$j" }
    return [expr {1e9*[tcl::mathfunc::max {*}[lmap k $keys {lindex [dict get $res $k] 0}]]}]
}

proc recorded_mpw {res kind i} {
    set keys [lsearch -all -inline -regexp [dict keys $res] "^B\\.mpw\\.$kind\\.${i}(\\.\[01\])?\$"]
    if {![llength $keys]} { error "no recorded B.mpw.$kind.$i" }
    return [expr {1e9*[tcl::mathfunc::max {*}[lmap k $keys {lindex [dict get $res $k] 0}]]}]
}

# every compared point: {what tag table_value requirement margin midpoint?}
proc compare_points {c lib rec} {
    set out {}
    set swc [cons_sweep [dict get $c cons_clock_index]]
    set swd [cons_sweep [dict get $c cons_data_index]]
    foreach p [constrained_pins $c] {
        lassign $p pin ck edge deck swap variant
        set res [dict get $rec $deck]
        set pg [pin_group $lib $pin]
        foreach kind {setup hold} {
            set tg [timing_group $pg $ck ${kind}_$edge]
            if {$tg eq ""} { error "$pin: no ${kind}_$edge timing group related to $ck in the Liberty" }
            foreach dir {rise fall} {
                set mdir [expr {$swap ? [dict get {rise fall fall rise} $dir] : $dir}]
                set tb [lib_table $tg ${dir}_constraint]
                for {set i 0} {$i < [llength $swc]} {incr i} {
                    for {set j 0} {$j < [llength $swd]} {incr j} {
                        set req [recorded_requirement $res $kind $mdir $i $j]
                        set tv [table_at $tb [lindex $swc $i] [lindex $swd $j]]
                        lappend out [list "$pin $kind $dir" [list $variant $kind $mdir $i $j] $tv $req \
                            [expr {$tv - $req}] [expr {$i % 2 || $j % 2}] [lindex $swc $i] [lindex $swd $j]]
                    }
                }
            }
        }
    }
    set type [dict get $c type]
    set ck [expr {$type eq "sub" ? [lindex [dict get $c latches] 0] : [dict get $c clock]}]
    set mg [timing_group [pin_group $lib $ck] $ck min_pulse_width]
    set swm [cons_sweep [dict get $c mpw_index]]
    foreach kind [expr {$type eq "ff" ? {high low} : {high}}] {
        set tb [lib_table $mg [expr {$kind eq "high" ? "rise_constraint" : "fall_constraint"}]]
        for {set i 0} {$i < [llength $swm]} {incr i} {
            set req [recorded_mpw [dict get $rec char.sp] $kind $i]
            set tv [table_at $tb [lindex $swm $i]]
            lappend out [list "$ck min_pulse_width $kind" [list mpw $kind $i] $tv $req [expr {$tv - $req}] [expr {$i % 2}] [lindex $swm $i] ""]
        }
    }
    return $out
}

# the midpoint of smallest margin per constrained pin and data edge (setup or hold, whichever is
# tighter) and per pulse kind; a complementary pin's points are its data pin's runs, not repeated
proc tightest_midpoints {points swapped} {
    set best [dict create]
    foreach p $points {
        lassign $p what tag tv req margin mid
        if {!$mid || [lindex $what 0] in $swapped} continue
        set key [lreplace $what 1 1]
        if {[lindex $tag 0] eq "mpw"} { set key $what }
        if {![dict exists $best $key] || $margin < [lindex [dict get $best $key] 4]} { dict set best $key $p }
    }
    return [dict values $best]
}

# one deck with every chosen point: the main runs' settings and each tied pin's own
proc fresh_deck {cell corner c ports pex chosen path} {
    set type [dict get $c type]
    set vdd [lindex [corner_of $c $corner] 2]
    set byvar [dict create]
    foreach p $chosen {
        lassign [lindex $p 1] variant kind dir i j
        dict lappend byvar $variant [expr {$variant eq "mpw" ? "$kind.$dir" : "$kind.$dir.$i.$j"}]
    }
    if {$type eq "pulse" || $type eq "sub"} {
        set spec [read_spec $cell]
        set t [pc_header $cell $corner $c $spec $ports $pex]
        if {$type eq "pulse"} {
            dict set c mpw_only [dict get $byvar mpw]
            append t [pulse_mpw $c $corner]
        } else {
            dict set c cons_only [expr {[dict exists $byvar main] ? [dict get $byvar main] : {}}]
            dict set c mpw_only [expr {[dict exists $byvar mpw] ? [dict get $byvar mpw] : {}}]
            append t [sub_constraints $c $corner $spec]
        }
        write_text $path "$t[deck_close]"
        return
    }
    set t [deck_open $cell $corner $c $ports $pex]
    dict for {variant tags} $byvar {
        if {$variant eq "mpw"} {
            set cv $c
            dict set cv mpw_only $tags
            append t [variant_results $variant "[tie_alters $cv $vdd][deck_mpw $cv $corner]"]
            continue
        }
        if {$variant eq "main"} {
            set cv $c
            set parts {constraints}
        } else {
            lassign [side_settings $c $variant] cv parts
        }
        dict set cv cons_only $tags
        set vt [tie_alters $cv $vdd]
        foreach part {constraints enable} { if {$part in $parts} { append vt [deck_$part $cv $corner] } }
        append t [variant_results $variant $vt]
    }
    write_text $path "$t[deck_close]"
}

# the variants of one fresh deck measure the same sweep points (D and SE of a scan cell both at
# B.setup.rise.3.6), so each variant's results are printed under its own name: "RES <variant>:B..."
proc variant_results {variant text} {
    return [string map [list "echo RES B." "echo RES $variant:B."] $text]
}
# the results of one variant, under their plain names
proc results_of {res variant} {
    set out [dict create]
    dict for {k v} $res {
        if {[string match "$variant:*" $k]} { dict set out [string range $k [string length $variant:] end] $v }
    }
    return $out
}

proc fresh_requirement {res tag} {
    lassign $tag variant kind dir i j
    if {[lsearch -glob [dict keys $res] "$variant:*"] >= 0} { set res [results_of $res $variant] }
    if {$variant eq "mpw"} { return [recorded_mpw $res $kind $dir] }
    return [recorded_requirement $res $kind $dir $i $j]
}

proc run_midpoint {cell corner libpath recpath fresh} {
    set c [char_settings [read_spec $cell] $corner]
    set lib [lib_text $libpath]
    set rec [read_record $recpath]
    set points [compare_points $c $lib $rec]
    set bad 0
    set worst ""
    foreach p $points {
        lassign $p what tag tv req margin mid sc sd
        if {$margin < -1e-9} {
            incr bad
            puts "optimistic $what at slews $sc/$sd ns: table [format %.4f $tv] ns, requirement [format %.4f $req] ns"
        }
        if {$worst eq "" || $margin < [lindex $worst 4]} { set worst $p }
    }
    set msg "[llength $points] recorded points, smallest margin [format %.4f [lindex $worst 4]] ns ([lindex $worst 0] at [lindex $worst 6]/[lindex $worst 7])"
    if {!$fresh} {
        if {$bad} { puts "midpoint FAIL $bad of $msg"; return 1 }
        puts "midpoint ok $msg"
        return 0
    }
    set chosen [tightest_midpoints $points [lmap p [constrained_pins $c] {expr {[lindex $p 4] ? [lindex $p 0] : [continue]}}]]
    set pex [pex_file $cell]
    set dir [file join $::repo_dir build midpoint $cell $corner]
    file mkdir $dir
    fresh_deck $cell $corner $c [subckt_ports $pex $cell] $pex $chosen [file join $dir mid.sp]
    unset -nocomplain ::env(CHAR_REPLAY)
    run_ngspice $dir mid.sp mid.log
    set res [collect [file join $dir mid.log]]
    set fbad 0
    foreach p $chosen {
        lassign $p what tag tv req margin mid sc sd
        set got [fresh_requirement $res $tag]
        set ok [expr {$got <= $tv + 1e-9}]
        if {!$ok} { incr fbad }
        puts "fresh $what at slews $sc/$sd ns: simulated [format %.4f $got] ns, recorded [format %.4f $req] ns, table [format %.4f $tv] ns [expr {$ok ? "ok" : "OPTIMISTIC"}]"
    }
    if {$bad || $fbad} { puts "midpoint FAIL $bad recorded and $fbad of [llength $chosen] fresh midpoints above the table"; return 1 }
    puts "midpoint ok $msg; [llength $chosen] tightest midpoints simulated afresh, none above the table"
    return 0
}

if {[info script] eq $argv0} {
    lassign $argv cell corner libpath recpath flag
    if {$recpath eq ""} { puts stderr "usage: tclsh flow/char/midpoint.tcl <cell> <corner> <liberty> <record.res> \[-fresh\]"; exit 2 }
    exit [run_midpoint $cell $corner $libpath $recpath [expr {$flag eq "-fresh"}]]
}
