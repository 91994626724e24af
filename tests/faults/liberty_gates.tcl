# The Liberty gates of issue 12 at their limits and on the values committed before them:
# output limits (flow/char/limits_check.tcl), constraint tables against the measured sweep
# (flow/char/midpoint.tcl) and the transparent arcs against OpenSTA
# (flow/char/transparent_check.tcl). Each case prints "gate_<name> ok|FAIL <detail>"; ok means
# the gate behaved as it must (a damaged or earlier file rejected, a file just inside passed).
# usage: tclsh tests/faults/liberty_gates.tcl limits|midpoint|pins|transparent
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
source flow/char/midpoint.tcl
source tests/faults/lib_edit.tcl
set before tests/cases/liberty_before
set work build/liberty_gates
file mkdir $work

# exit status and last line of a check run
proc run_gate {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    set out [string trim [regsub {\nchild process exited abnormally$} $out ""]]
    return [list $rc [lindex [split $out \n] end] $out]
}

proc report {name ok detail} { puts "gate_$name [expr {$ok ? "ok" : "FAIL"}] $detail" }

# ---------------------------------------------------------------- limits
proc gate_limits {} {
    set cell inpulse__ppcff_1
    set lib lib/liberty/${cell}__tt_025C_1v80.lib
    lassign [run_gate tclsh flow/char/limits_check.tcl $::before/${cell}__tt_025C_1v80.lib] rc line out
    report limits_before [expr {$rc && [regexp {exceeds max_transition} $out]}] "committed before: $line"
    set text [lib_text $lib]
    set mc [lib_scalar [pin_group $text Q] max_capacitance]
    foreach {name k must} {limits_over 1.11 fail limits_under 0.89 pass} {
        lassign [pin_span $text Q] a b
        set pin [string range $text $a $b]
        set pin [regsub {max_capacitance : [0-9.]+;} $pin "max_capacitance : [format %.6f [expr {$k*$mc}]];"]
        set copy [write_copy $name.lib "[string range $text 0 $a-1]$pin[string range $text $b+1 end]"]
        lassign [run_gate tclsh flow/char/limits_check.tcl $copy] rc line
        report $name [expr {$must eq "fail" ? $rc != 0 : $rc == 0}] "Q max_capacitance x$k ([format %.6f [expr {$k*$mc}]] pF) must $must: $line"
    }
}

# ---------------------------------------------------------------- midpoint
# the index point of smallest margin: {pin kind dir a b value}
proc tightest_index_entry {c lib rec} {
    set best ""
    foreach p [compare_points $c $lib $rec] {
        lassign $p what tag tv req margin mid
        if {$mid || [lindex $tag 0] eq "mpw"} continue
        if {$best eq "" || $margin < [lindex $best 4]} { set best $p }
    }
    return $best
}

proc gate_midpoint {} {
    foreach {cell corner why} {inpulse__ppcff_1 ss_100C_1v60 "setup/hold" inpulse__c2latch_1 tt_025C_1v80 "min_pulse_width"} {
        lassign [run_gate tclsh flow/char/midpoint.tcl $cell $corner $::before/${cell}__$corner.lib lib/liberty/${cell}__$corner.res] rc line out
        set want [expr {$why eq "min_pulse_width" ? {optimistic \S+ min_pulse_width} : {optimistic \S+ (setup|hold)}}]
        report midpoint_before_[string map {inpulse__ ""} $cell] [expr {$rc && [regexp $want $out]}] "$corner $why committed before, against today's record: $line"
    }
    set cell inpulse__ssaspl_1
    set corner tt_025C_1v80
    set lib lib/liberty/${cell}__$corner.lib
    set rec lib/liberty/${cell}__$corner.res
    set c [char_settings [read_spec $cell] $corner]
    set text [lib_text $lib]
    lassign [tightest_index_entry $c $text [read_record $rec]] what tag tv req
    lassign $what pin kind dir
    lassign $tag variant - - i j
    set ck [dict get $c clock]
    set type [dict get $c type]
    set edge [expr {$type eq "ff" ? "rising" : "falling"}]
    foreach {name k must} {midpoint_low -0.11 fail midpoint_high 0.11 pass} {
        lassign [pin_span $text $pin] a b
        set entry [format %.4f $tv]
        set new [format %.4f [expr {$tv + $k*max(abs($tv), 0.01)}]]
        set cnt 0
        set f [list apply {{e n x} { expr {abs($x - $e) < 1e-9 ? $n : $x} }} $entry $new]
        set copy [write_copy $name.lib [map_tables $text $a $b "related_pin : \"$ck\";\\s*timing_type : \"${kind}_$edge\"" ${dir}_constraint $f]]
        lassign [run_gate tclsh flow/char/midpoint.tcl $cell $corner $copy $rec] rc line
        report $name [expr {$must eq "fail" ? $rc != 0 : $rc == 0}] "$pin $kind $dir entry at ([lindex [cons_sweep [dict get $c cons_clock_index]] $i]/[lindex [cons_sweep [dict get $c cons_data_index]] $j] ns) $entry -> $new ns must $must: $line"
    }
}

# the variants of one fresh midpoint deck (D and SE of sspl_1 both at B.setup.rise.3.6) print their
# results under their own names, and each point reads its own variant's value: before the names,
# the later SE value (2.75 ns) was read for D (0.62 ns) as well
proc gate_midpoint_variants {} {
    set deck "[variant_results main {echo RES B.setup.rise.3.6 $&hi}]\n[variant_results SE {echo RES B.setup.rise.3.6 $&hi}]"
    set res [dict create main:B.setup.rise.3.6 {6.2028E-10 6.14258E-10 5.9678E-10 0} \
                         SE:B.setup.rise.3.6 {2.75172E-09 2.7514E-09 5.9694E-10 0}]
    set d [fresh_requirement $res {main setup rise 3 6}]
    set se [fresh_requirement $res {SE setup rise 3 6}]
    set ok [expr {[regexp {RES main:B\.setup} $deck] && [regexp {RES SE:B\.setup} $deck] && abs($d - 0.62028) < 1e-6 && abs($se - 2.75172) < 1e-6}]
    report midpoint_variants $ok "D and SE at one sweep point read apart: D [format %.4f $d] ns, SE [format %.4f $se] ns"
}

# ---------------------------------------------------------------- input pins, event energies
proc gate_pins {} {
    foreach {name what cell why} {
        pins_before_sdff_1 pins inpulse__sdff_1 "SE/SI without internal power, CLK capacitance of the smaller state"
        energy_before_pgen5_1 energy inpulse__pgen5_1 "CLK fall energy from an unsettled window"
    } {
        set f $::before/${cell}__tt_025C_1v80
        lassign [run_gate tclsh flow/char/pin_check.tcl $what $cell tt_025C_1v80 $f.lib $f.res] rc line
        report $name [expr {$rc != 0}] "committed before ($why): $line"
    }
}

# ---------------------------------------------------------------- transparent arcs
proc gate_transparent {} {
    set cell inpulse__ssaspl_1
    set corner tt_025C_1v80
    set pex build/char/$cell/ext/$cell.pex.spice
    lassign [run_gate tclsh flow/char/transparent_check.tcl $cell $corner $::before/${cell}__$corner.lib $pex] rc line
    report transparent_before [expr {$rc != 0}] "committed before (no data arcs): $line"
    set text [lib_text lib/liberty/${cell}__$corner.lib]
    foreach {name k} {transparent_slow 1.11 transparent_fast 0.89} {
        lassign [pin_span $text Q] a b
        set copy [write_copy $name.lib [map_tables $text $a $b {timing_type : "combinational"} {cell_rise cell_fall} [list scale $k]]]
        lassign [run_gate tclsh flow/char/transparent_check.tcl $cell $corner $copy $pex] rc line
        report $name [expr {$rc != 0}] "data-to-Q delays x$k must fail: $line"
    }
}

gate_[lindex $argv 0]
if {[lindex $argv 0] eq "midpoint"} { gate_midpoint_variants }
