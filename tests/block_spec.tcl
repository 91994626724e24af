# The block's timing spec against what OpenSTA applied (issue 15): at every corner of
# block/spec.tcl, the SDC OpenSTA wrote back (block/sta.tcl's write_sdc), the libraries it loaded
# and the wire capacitance it annotated on the net ck1 must equal the spec, the Liberty corner and
# the kit's RC corner paired with it (that capacitance read here from the SPEF of each RC corner).
# Then damaged copies, each timed afresh by block/sta.tcl, must fail: one SDC value off by one
# printed step (1e-4), and ss timed with the min RC.
# usage: tclsh tests/block_spec.tcl   (after block/run.tcl) -> "spec_<corner> ok|FAIL ..." and
#        "spec_damage_<case> ok|FAIL ..." lines
set repo [file dirname [file dirname [file normalize [info script]]]]
cd $repo
source block/spec.tcl
set work build/block

proc read_text {path} {
    if {![file exists $path]} { return "" }
    set f [open $path r]; set t [read $f]; close $f
    return $t
}

# a value as write_sdc prints it (4 decimals)
proc sdc_number {v} { format %.4f $v }

# SDC problems: every clock at the spec's period with the spec's uncertainties, the derates, the
# design limits, the I/O delays and the output load
proc sdc_problems {sdc} {
    set p {}
    set spec $::block_spec
    set clocks [regexp -all -inline {\ncreate_clock -name (\S+) -period (\S+)} $sdc]
    if {![llength $clocks]} { lappend p "no create_clock" }
    foreach {- name per} $clocks {
        if {$per ne [sdc_number [dict get $spec period]]} { lappend p "clock $name period $per" }
        foreach k {setup hold} {
            if {![regexp "\nset_clock_uncertainty -$k (\\S+) $name\n" $sdc -> u]} {
                lappend p "clock $name has no $k uncertainty"
            } elseif {$u ne [sdc_number [dict get $spec uncertainty_$k]]} { lappend p "clock $name $k uncertainty $u" }
        }
    }
    if {"clk" ni [lmap {- n -} $clocks {set n}]} { lappend p "no clock clk" }
    foreach {cmd key} {{set_timing_derate -early} derate_early {set_timing_derate -late} derate_late
                       set_max_transition max_transition set_max_capacitance max_capacitance set_max_fanout max_fanout} {
        set want [sdc_number [dict get $spec $key]]
        if {![regexp "\n$cmd (\\S+)" $sdc -> v]} { lappend p "no $cmd"
        } elseif {$v ne $want} { lappend p "$cmd $v (spec $want)" }
    }
    foreach {cmd key} {set_input_delay input_delay set_output_delay output_delay {set_load -pin_load} output_load} {
        set vals [regexp -all -inline "\n$cmd (\\S+)" $sdc]
        if {![llength $vals]} { lappend p "no $cmd"; continue }
        set want [sdc_number [dict get $spec $key]]
        foreach {- v} $vals { if {$v ne $want} { lappend p "$cmd $v (spec $want)"; break } }
    }
    set nout [llength [regexp -all -inline {\nset_output_delay } $sdc]]
    set nload [llength [regexp -all -inline {\nset_load -pin_load } $sdc]]
    if {$nload != $nout} { lappend p "$nload output loads for $nout outputs" }
    return $p
}

# library problems: the kit's Liberty of the corner and our cells' at the same corner, nothing else
proc lib_problems {libs corner} {
    set cs [dict get $::block_corners $corner]
    set p {}
    if {[dict get $cs kit] ni $libs} { lappend p "kit Liberty [dict get $cs kit] not loaded" }
    foreach l $libs {
        if {$l eq [dict get $cs kit]} { continue }
        if {![string match inpulse__*__[dict get $cs ours] $l]} { lappend p "library $l is not of corner [dict get $cs ours]" }
    }
    return $p
}

# total capacitance of a net in a SPEF (pF), "" if absent
proc spef_net_cap {spef net} {
    set t [read_text $spef]
    if {![regexp {\*C_UNIT 1 PF} $t]} { return "" }
    set key $net
    if {[regexp "\n\\*(\\d+) [string map {[ \\[ ] \\]} $net]\n" $t -> idx]} { set key "*$idx" }
    if {[regexp "\n\\*D_NET [string map {* \\*} $key] (\\S+)" $t -> c]} { return $c }
    return ""
}

# the corner's annotated wire capacitance must be that of its RC corner's SPEF, and the three RC
# corners must differ on that net (min < nom < max), else the pairing cannot be told
proc rc_problems {wire corner} {
    set rc [dict get $::block_corners $corner rc]
    set caps [dict create]
    foreach r {min nom max} { dict set caps $r [spef_net_cap [file join $::work rc_$r.spef] ck1] }
    if {"" in [dict values $caps]} { return [list "ck1 not in every SPEF: $caps"] }
    set p {}
    lassign [dict values $caps] cmin cnom cmax
    if {!($cmin < $cnom && $cnom < $cmax)} { lappend p "RC corners do not order on ck1: $caps" }
    if {![regexp {Wire capacitance: ([0-9.]+)} $wire -> w]} { return [concat $p [list "no wire capacitance annotated on ck1"]] }
    set want [dict get $caps $rc]
    if {abs($w - $want) > 1e-6} {
        set near [lindex [lsort -real -index 1 [lmap r {min nom max} {list $r [expr {abs($w - [dict get $caps $r])}]}]] 0 0]
        lappend p "ck1 wire $w pF is RC $near's, the spec pairs $corner with $rc ($want pF)"
    }
    return $p
}

# all problems of one STA report (prefix) at a corner
proc spec_problems {prefix corner} {
    if {![file exists $prefix.sdc]} { return [list "not run: no $prefix.sdc"] }
    set libs [split [string trim [read_text $prefix.libs]] \n]
    concat [sdc_problems [read_text $prefix.sdc]] [lib_problems $libs $corner] [rc_problems [read_text $prefix.wire] $corner]
}

# block/sta.tcl afresh at a corner, with an SDC and an RC corner of choice, into build/block/spec_damage/<case>
proc sta_run {case corner sdc rc} {
    set dir [file join $::work spec_damage $case]
    file delete -force $dir; file mkdir $dir
    set e [list CORNER=$corner INPULSE=$::repo RESULTS=[file normalize [file join $::work results sky130hd inpulse_block base]] \
        SPEF_DIR=[file normalize $::work] REPORT=[file normalize $dir/sta] SDC=[file normalize $sdc] RC=$rc \
        CELLS=[lsort [lmap d [glob -type d cells/*] {file tail $d}]]]
    catch {exec env {*}$e timeout $::hang_guard sta -no_init -exit block/sta.tcl > $dir/sta.log 2>@1}
    return $dir/sta
}

# block/constraint.sdc with one spec value replaced by a literal
proc damaged_sdc {case key value} {
    set t [read_text block/constraint.sdc]
    set from "\[dict get \$block_spec $key\]"
    if {[string first $from $t] < 0} { error "block/constraint.sdc does not use $key" }
    set out [file join $::work spec_damage $case.sdc]
    file mkdir [file dirname $out]
    set f [open $out w]; puts -nonewline $f [string map [list $from $value] $t]; close $f
    return $out
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    source flow/guard.tcl
    foreach corner [dict keys $block_corners] {
        set p [spec_problems [file join $work sta_$corner] $corner]
        puts "spec_$corner [expr {[llength $p] ? "FAIL [join $p {; }]" : "ok SDC, Liberty [dict get $block_corners $corner ours] and RC [dict get $block_corners $corner rc] as block/spec.tcl states"}]"
    }
    # one printed step off each kind of value, and a wrong RC pairing: each must be reported
    foreach {case key value corner rc want} {
        period          period            12.5001  tt nom {period 12.5001}
        uncertainty     uncertainty_setup 0.2501   tt nom {setup uncertainty 0.2501}
        derate          derate_late       1.0499   tt nom {set_timing_derate -late 1.0499}
        max_transition  max_transition    0.7501   tt nom {set_max_transition 0.7501}
        max_fanout      max_fanout        11       tt nom {set_max_fanout 11.0000}
        output_load     output_load       0.0335   tt nom {set_load -pin_load 0.0335}
        rc_swap         {}                {}       ss min {is RC min's, the spec pairs ss with max}
    } {
        set sdc [expr {$key eq "" ? "block/constraint.sdc" : [damaged_sdc $case $key $value]}]
        set p [spec_problems [sta_run $case $corner $sdc $rc] $corner]
        set hit [expr {[string first $want [join $p {; }]] >= 0}]
        puts "spec_damage_$case [expr {$hit ? "ok" : "FAIL"}] [expr {[llength $p] ? [join $p {; }] : "no problem found"}] (must report '$want')"
    }
}
