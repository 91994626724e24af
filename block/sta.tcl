# OpenSTA on the routed block at one corner of block/spec.tcl. env: CORNER (tt|ss|ff), INPULSE
# (repo), RESULTS, SPEF_DIR (rc_<min|nom|max>.spef from block/run.tcl), REPORT, CELLS (our cells
# the block uses); SDC (default block/constraint.sdc) and RC (default the corner's RC corner) only
# to time a damaged copy (tests/block_spec.tcl).
# Writes REPORT.setup, .hold, .unconstrained, .paths, .pulses, .limits, REPORT.missing (cells
# without Liberty at this corner; STA fails when it is not empty) and, for tests/block_spec.tcl,
# what OpenSTA applied: REPORT.sdc (its write_sdc), .libs (libraries loaded), .wire (annotated
# wire capacitance of the net ck1).
set corner $::env(CORNER)
source [file join $::env(INPULSE) block spec.tcl]
set cs [dict get $block_corners $corner]
set rc [expr {[info exists ::env(RC)] ? $::env(RC) : [dict get $cs rc]}]
set sdc [expr {[info exists ::env(SDC)] ? $::env(SDC) : [file join $::env(INPULSE) block constraint.sdc]}]
set ourtag [dict get $cs ours]
read_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $cs kit].lib]
set missing {}
foreach cell $::env(CELLS) {
    set lib [file join $::env(INPULSE) lib liberty ${cell}__$ourtag.lib]
    if {[file exists $lib]} { read_liberty $lib } else { lappend missing $cell }
}
set f [open $::env(REPORT).missing w]; puts $f [join $missing \n]; close $f
read_verilog [file join $::env(RESULTS) 6_final.v]
link_design inpulse_block
read_sdc $sdc
# the routed clock tree: clk's latency is propagated (the pulsed clocks are replaced below)
set_propagated_clock [get_clocks clk]
read_spef [file join $::env(SPEF_DIR) rc_$rc.spef]
set period [dict get $block_spec period]

# Pulsed clocks at this corner. The generated clocks of the flow's SDC carry the tt model's
# figures and no insertion delay (a pgen's Liberty arc CLK -> pulse is edge-triggered, so no
# propagated path reaches the pulse pin). Each one is replaced by a clock defined on the pulse pin,
# propagated from there to its latches, whose edges are: the propagated arrival of clk at the
# pgen's CLK pin plus the pgen's CLK-rise -> pulse-rise and -> pulse-fall delays at this corner,
# from its Liberty (report_dcalc at the routed load), or the tt model's figures if its Liberty has
# no such arc (said so in REPORT.pulses).
source [file join $::env(INPULSE) block pulses.tcl]

# delays of the arcs from pin a to pin b: dict {rise|fall} -> ns (from report_dcalc)
proc arc_delays {a b} {
    set d [dict create]
    set tmp $::env(REPORT).dcalc
    file delete $tmp
    if {[catch {report_dcalc -from [get_pins $a] -to [get_pins $b] -digits 4 > $tmp}]} { return $d }
    if {![file exists $tmp]} { return $d }
    set f [open $tmp r]; set text [read $f]; close $f
    set edge ""
    foreach line [split $text \n] {
        if {[regexp {^\S+ [\^v] -> \S+ ([\^v])\s*$} $line -> e]} { set edge [expr {$e eq "^" ? "rise" : "fall"}] }
        if {$edge ne "" && [regexp {^Delay = (-?[0-9.]+)} $line -> v] && ![dict exists $d $edge]} {
            dict set d $edge $v
        }
    }
    return $d
}

# OpenSTA 3.1.0 segfaults on a pin's arrival property before the first timing update: update first
report_worst_slack -max > /dev/null
set pf [open $::env(REPORT).pulses w]
set edges {}
foreach {name pin src r f} $pulses {
    set a [get_property [get_pins $src] arrival_max_rise]
    # (report_dcalc on a black box, a cell without Liberty, crashes OpenSTA 3.1.0)
    set inst [file dirname $pin]
    set d [expr {[get_property [get_cells $inst] ref_name] in $missing ? {} : [arc_delays $src $pin]}]
    if {[dict exists $d rise] && [dict exists $d fall]} {
        set r [dict get $d rise]; set f [dict get $d fall]; set from "Liberty $ourtag"
    } else {
        set from "tt model figures: [expr {[get_property [get_cells $inst] ref_name] in $missing ? "no Liberty" : "no CLK->[file tail $pin] arc in its Liberty"}]"
    }
    lappend edges $name $pin [expr {$a + $r}] [expr {$a + $f}]
    puts $pf [format "%s %s clk at %s %.3f + rise %.3f fall %.3f ns (%s)" $name $pin $src $a $r $f $from]
}
close $pf
foreach {name pin r f} $edges {
    delete_generated_clock [get_clocks $name]
    create_clock -name $name -period $period -waveform [list $r $f] [get_pins $pin]
    set_propagated_clock [get_clocks $name]
    set_clock_uncertainty -setup [dict get $block_spec uncertainty_setup] [get_clocks $name]
    set_clock_uncertainty -hold [dict get $block_spec uncertainty_hold] [get_clocks $name]
}

report_worst_slack -max -digits 3 > $::env(REPORT).setup
report_worst_slack -min -digits 3 > $::env(REPORT).hold
# every endpoint must be constrained (the list goes to a file the run script reads)
check_setup -verbose -unconstrained_endpoints > $::env(REPORT).unconstrained
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > $::env(REPORT).paths
report_checks -path_delay max -group_path_count 20 -digits 3 > $::env(REPORT).paths_all
report_clock_properties > $::env(REPORT).clocks
# design limits (max transition, capacitance, fanout) from the SDC and the Liberty files
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 > $::env(REPORT).limits
# what was applied, for tests/block_spec.tcl
write_sdc -no_timestamp $::env(REPORT).sdc
set f [open $::env(REPORT).libs w]
foreach lib [get_libs *] { puts $f [get_full_name $lib] }
close $f
report_net -digits 6 ck1 > $::env(REPORT).wire
