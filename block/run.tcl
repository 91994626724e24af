# The inpulse block, end to end: GDS of our cells from the .mag sources, ORFS (sky130hd) place and
# route, then on the merged final GDS: Magic DRC (full), the kit's KLayout deck, Magic extraction
# and netgen LVS against the powered gate-level netlist; OpenSTA at tt, ss and ff with the kit's RC corners (block/spec.tcl).
# usage: tclsh block/run.tcl   -> build/block/checks.txt (one "<check> ok|FAIL detail" per line)
#                                 and build/block/block.md (summary with figures; make docs
#                                 copies it to docs/block.md)
set repo [file dirname [file dirname [file normalize [info script]]]]
cd $repo
source [file join $repo flow checks.tcl]
source [file join $repo flow orfs_make.tcl]
source [file join $repo block sta_verdict.tcl]
set work [file join $repo build block]
set results [file join $work results sky130hd inpulse_block base]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set ::times {}

proc timed {name script} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    lappend ::times $name [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# every row cell of the library (cells/*/) is used by block/inpulse_block.v
source [file join $repo block spec.tcl]
# the clock period stated in block/spec.tcl (read by the SDC and by sta.tcl)
proc clk_period {} { dict get $::block_spec period }

proc our_cells {} {
    lsort [lmap d [glob -type d cells/*] {file tail $d}]
}

# committed Liberty of a cell at a corner tag (tt_025C_1v80, ss_100C_1v60), "" if there is none
proc liberty_of {cell tag} {
    set f [file join $::repo lib liberty ${cell}__$tag.lib]
    expr {[file exists $f] ? $f : ""}
}

# cells used by the block that have no committed Liberty at some corner of block/spec.tcl
proc missing_liberty {} {
    set tags [lmap {k cs} $::block_corners {dict get $cs ours}]
    lmap c [our_cells] {
        set n 0
        foreach tag $tags { if {[liberty_of $c $tag] ne ""} { incr n } }
        expr {$n == [llength $tags] ? [continue] : $c}
    }
}

# Placeholder Liberty (pins, area, power pins, no timing) for a cell without committed Liberty,
# written to build/block/stub/ only so that the physical flow (synthesis, P&R, DRC, LVS) still
# runs; the run reports the cell in a "liberty FAIL" line and STA is failed while any stub is used.
proc stub_liberty {cell} {
    set dir [file join $::work stub]
    file mkdir $dir
    set f [open [file join $::repo cells $cell $cell.v] r]; set v [read $f]; close $f
    set f [open [file join $::repo lib lef $cell.lef] r]; set lef [read $f]; close $f
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $lef -> w h
    regexp {module\s+\S+\s*\(([^)]*)\)\s*;(.*?)endmodule} $v -> ports body
    set dirs [dict create]
    foreach {- d names} [regexp -all -inline {\n\s*(input|output)\s+([^;]*);} $body] {
        foreach n [split $names ,] { dict set dirs [string trim $n] $d }
    }
    set out [file join $dir ${cell}__stub.lib]
    set f [open $out w]
    puts $f "/* placeholder for $cell: pins only, NO TIMING; written by block/run.tcl, never committed */"
    puts $f "library (\"${cell}__stub\") {\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";"
    puts $f "  current_unit : \"1mA\";\n  capacitive_load_unit(1.0, \"pf\");\n  nom_voltage : 1.80;\n  nom_temperature : 25;\n  nom_process : 1.0;"
    puts $f "  voltage_map(\"VPWR\", 1.80);\n  voltage_map(\"VPB\", 1.80);\n  voltage_map(\"VGND\", 0.0);\n  voltage_map(\"VNB\", 0.0);"
    puts $f "  cell (\"$cell\") {\n    area : [expr {$w * $h}];\n    dont_use : true;"
    foreach {p t} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        puts $f "    pg_pin (\"$p\") { pg_type : $t; voltage_name : \"$p\"; }"
    }
    foreach p [split $ports ,] {
        set p [string trim $p]
        set d [dict get $dirs $p]
        puts $f "    pin (\"$p\") { direction : $d; related_power_pin : \"VPWR\"; related_ground_pin : \"VGND\";[expr {$d eq "input" ? " capacitance : 0.002;" : ""}] }"
    }
    puts $f "  }\n}"
    close $f
    return $out
}

# Liberty files for the flow at tt: committed ones, placeholders for the missing cells
proc flow_libs {} {
    lmap c [our_cells] {
        set l [liberty_of $c tt_025C_1v80]
        expr {$l ne "" ? $l : [stub_liberty $c]}
    }
}

proc build_gds {} {
    file mkdir [file join $::work gds]
    foreach c [our_cells] {
        magic_run gds.tcl [file join cells $c $c.mag] [file join $::work gds $c.gds]
    }
    magic_run gds.tcl [file join tech inpulse__tap_1.mag] [file join $::work gds inpulse__tap_1.gds]
}

# ORFS is run in build/block (WORK_HOME) with its Makefile and our DESIGN_CONFIG, one make job
# (NUM_CORES=2 gives the tools two threads); flow/orfs_make.tcl clears the parent make's variables.
proc run_orfs {} {
    foreach d {results logs reports objects} { file delete -force [file join $::work $d] }
    set lefs [lmap c [concat [our_cells] inpulse__tap_1] {file normalize [file join lib lef $c.lef]}]
    set libs [flow_libs]
    set ::env(INPULSE) $::repo
    set code [orfs_make $::work [file join $::repo block config.mk] [file join $::work flow.log] \
        NUM_CORES=2 TAP_CELL_NAME=inpulse__tap_1 "ADDITIONAL_LEFS=$lefs" "ADDITIONAL_LIBS=$libs"]
    return [expr {$code == 0 && [file exists [file join $::results 6_final.gds]]}]
}

proc routing_drc {} {
    set log [file join $::work logs sky130hd inpulse_block base 5_2_route.log]
    if {![file exists $log]} { return -1 }
    set f [open $log r]; set t [read $f]; close $f
    set n -1
    foreach {- v} [regexp -all -inline {Number of violations = (\d+)} $t] { set n $v }
    return $n
}

proc powered_netlist {} {
    set s [file join $::work powered.tcl]
    set f [open $s w]
    puts $f "read_db [file join $::results 6_final.odb]\nwrite_verilog -include_pwr_gnd [file join $::work powered.v]"
    close $f
    catch {exec timeout $::hang_guard openroad -no_init -exit $s >& [file join $::work powered.log]}
    return [file join $::work powered.v]
}

proc magic_on_gds {} {
    set ::env(GDS) [file join $::results 6_final.gds]
    set ::env(TOP) inpulse_block
    set ::env(OUTDIR) [file join $::work magic]
    file delete -force $::env(OUTDIR); file mkdir $::env(OUTDIR)
    catch {exec timeout $::hang_guard magic -dnull -noconsole -rcfile $::rc [file join $::repo block magic_gds.tcl] \
               < /dev/null >& [file join $::work magic.log]}
    return [last_count [file join $::work magic magic_drc.rpt] drc_errors]
}

proc block_lvs {powered} {
    set ::env(LAYOUT) [file join $::work magic inpulse_block.lvs.spice]
    set ::env(POWERED) $powered
    set ::env(CDLS) [concat [lmap c [our_cells] {file normalize [file join cells $c $c.cdl]}] [file normalize [file join tech inpulse__tap_1.cdl]]]
    set ::env(REPORT) [file join $::work lvs.rpt]
    file delete $::env(REPORT)
    catch {exec timeout $::hang_guard netgen -batch source [file join $::repo block netgen_lvs.tcl] >& [file join $::work lvs.log]}
    if {![file exists $::env(REPORT)]} { return "no report" }
    set f [open $::env(REPORT) r]; set t [read $f]; close $f
    set final ""
    foreach {- v} [regexp -all -inline {Final result: ([^\n]*)} $t] { set final $v }
    if {![regexp {failed pin matching|Netlists do not match} $t] && [string match "Circuits match uniquely*" $final]} { return ok }
    return "circuits do not match ($final)"
}

# SPEF of the routed block at the kit's RC corners (OpenRCX with the kit's rules, min/nom/max):
# build/block/rc_<rc>.spef; returns the corners written
proc extract_rc {} {
    set done {}
    foreach rc {min nom max} {
        set out [file join $::work rc_$rc.spef]
        file delete $out
        set s [file join $::work rc_$rc.tcl]
        set f [open $s w]
        puts $f "read_db [file join $::results 6_final.odb]"
        puts $f "define_process_corner -ext_model_index 0 X"
        puts $f "extract_parasitics -ext_model_file [rcx_rules $rc]"
        puts $f "write_spef $out"
        close $f
        catch {exec timeout $::hang_guard openroad -no_init -exit $s >& [file join $::work rc_$rc.log]}
        if {[file exists $out]} { lappend done $rc }
    }
    return $done
}

proc sta_corner {corner} {
    set ::env(CORNER) $corner
    set ::env(SPEF_DIR) $::work
    set ::env(INPULSE) $::repo
    set ::env(RESULTS) $::results
    set ::env(CELLS) [our_cells]
    set ::env(REPORT) [file join $::work sta_$corner]
    foreach x {setup hold unconstrained missing pulses limits sdc libs wire} { file delete $::env(REPORT).$x }
    catch {exec timeout $::hang_guard sta -no_init -exit [file join $::repo block sta.tcl] >& [file join $::work sta_$corner.log]}
    set r {}
    foreach k {setup hold} {
        set t ""
        catch {set f [open $::env(REPORT).$k r]; set t [read $f]; close $f}
        regexp {worst slack \S+ (-?[0-9.]+)} $t -> v
        lappend r [expr {[info exists v] ? $v : "none"}]
        unset -nocomplain v
    }
    set n -1
    if {![catch {set f [open $::env(REPORT).unconstrained r]; set t [read $f]; close $f}]} {
        set n 0
        regexp {There (?:are|is) (\d+) unconstrained endpoint} $t -> n
    }
    set missing "?"
    catch {set f [open $::env(REPORT).missing r]; set missing [string trim [read $f]]; close $f}
    return [list {*}$r $n $missing [limit_violations $::env(REPORT).limits]]
}

proc cell_stats {} {
    set f [open [file join $::results 6_final.def] r]; set t [read $f]; close $f
    set counts [dict create]
    foreach {- m} [regexp -all -inline {\n\s*- \S+ (\S+) \+} $t] { dict incr counts $m }
    return $counts
}

# die and core area (um^2) and the design-area/utilization line of the final report
proc area_stats {} {
    set r [dict create]
    set f [open [file join $::results 6_final.def] r]; set t [read $f]; close $f
    regexp {UNITS DISTANCE MICRONS (\d+)} $t -> dbu
    if {[regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $t -> x0 y0 x1 y1]} {
        dict set r die [format "%.1f x %.1f um" [expr {($x1 - $x0) / double($dbu)}] [expr {($y1 - $y0) / double($dbu)}]]
    }
    set log [file join $::work logs sky130hd inpulse_block base 6_report.log]
    if {[file exists $log]} {
        set f [open $log r]; set t [read $f]; close $f
        foreach {- a u} [regexp -all -inline {Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization} $t] {
            dict set r design $a; dict set r util $u
        }
    }
    return $r
}

proc write_doc {checks stats} {
    set fig [dict create]
    foreach {name r} $checks { dict set fig $name [lindex $r 1] }
    set total 0
    dict for {k v} $::times { set total [expr {$total + $v}] }
    set orfs [expr {[dict exists $::times orfs] ? [dict get $::times orfs] : 0}]
    set f [open [file join $::repo build block block.md] w]
    puts $f "# The inpulse block (generated by \`tclsh block/run.tcl\`; do not edit)\n"
    puts $f "A scan-testable 16-bit pulsed-latch shift register (\`block/inpulse_block.v\`): \`sdff_1\` feeds four"
    puts $f "\`sub4_1\` in a chain, clocked by the five phases of one \`pgen5_1\`; the chain is observed by \`sdff_2\`"
    puts $f "(scan out), \`edff_1\`, \`edff_2\`, \`ppcff_1\`, \`c2latch_1\`, and by \`sspl_1\` and \`ssaspl_1\` on the pulse of"
    puts $f "\`pgen_1\`. Glue is kit sky130_fd_sc_hd; the well taps are our \`inpulse__tap_1\`. ORFS sky130hd,"
    puts $f "NUM_CORES=2, one make job; clk period [clk_period] ns.\n"
    puts $f "Timing spec (block/spec.tcl, checked by tests/block_spec.tcl): [join [lmap {k v} $::block_spec {string cat $k " " $v}] {, }]."
    puts $f "Corners: [join [lmap {c cs} $::block_corners {string cat $c ": " [dict get $cs kit] " with RC " [dict get $cs rc]}] {; }] (the kit's OpenRCX rules).\n"
    puts $f "| check | result | figures |"
    puts $f "|---|---|---|"
    foreach {name r} $checks { puts $f "| $name | [lindex $r 0] | [string map {| /} [lindex $r 1]] |" }
    puts $f ""
    if {[dict size $stats]} {
        set ours [dict filter $stats key inpulse__*]
        set kit [dict filter $stats key sky130_fd_sc_hd__*]
        set nours 0; dict for {k v} $ours { incr nours $v }
        set nfill 0; set nkit 0
        dict for {k v} $kit { if {[regexp {__(fill|decap|tapvpwrvgnd)} $k]} { incr nfill $v } else { incr nkit $v } }
        set a [area_stats]
        puts $f "## Figures\n"
        puts $f "| item | value |"
        puts $f "|---|---|"
        puts $f "| instances of our cells (incl. taps) | $nours: [join [lmap {k v} $ours {string cat "[string map {inpulse__ {}} $k] $v"}] {, }] |"
        puts $f "| kit logic/buffer cells | $nkit |"
        puts $f "| kit fill/decap cells | $nfill |"
        if {[dict exists $a die]} { puts $f "| die | [dict get $a die] |" }
        if {[dict exists $a design]} { puts $f "| cell area, utilization | [dict get $a design] um^2, [dict get $a util] % |" }
        foreach k {route_drc magic_drc klayout_drc lvs rcx sta_tt sta_ss sta_ff} {
            if {[dict exists $fig $k]} { puts $f "| $k | [dict get $fig $k] |" }
        }
        puts $f [format "| ORFS wall time (synthesis to 6_final.gds) | %.0f s |" $orfs]
        puts $f [format "| whole block/run.tcl wall time | %.0f s |" $total]
        puts $f ""
        foreach corner [dict keys $::block_corners] {
            set pf [file join $::work sta_$corner.pulses]
            if {![file exists $pf]} { continue }
            set ff [open $pf r]; set t [string trim [read $ff]]; close $ff
            puts $f "Pulsed clocks at $corner (edges = arrival of clk at the pgen + the pgen's delays):\n"
            foreach line [split $t \n] { puts $f "    $line" }
            puts $f ""
        }
    }
    puts $f "Step times (s): [join [lmap {k v} $::times {format "%s %.0f" $k $v}] {, }]"
    close $f
}

file mkdir $work
set checks {}
set nolib [missing_liberty]
lappend checks liberty [list [expr {[llength $nolib] ? "FAIL" : "ok"}] [expr {[llength $nolib] ? "used cells without committed Liberty (tt, ss and ff) in lib/liberty/: [join $nolib {, }]; the flow ran on placeholders (pins only, build/block/stub/), STA fails" : "every used cell has Liberty at tt, ss and ff"}]]
timed gds { build_gds }
set ok [timed orfs { run_orfs }]
lappend checks orfs [list [expr {$ok ? "ok" : "FAIL"}] "ORFS sky130hd flow to 6_final.gds: [expr {$ok ? "done" : "failed, see build/block/flow.log"}]"]
set stats {}
if {$ok} {
    set n [routing_drc]
    lappend checks route_drc [list [expr {$n == 0 ? "ok" : "FAIL"}] "detailed routing violations: $n"]
    set stats [cell_stats]
    set ours [dict filter $stats key inpulse__*]
    set missing [lmap c [concat [our_cells] inpulse__tap_1] {expr {[dict exists $ours $c] ? [continue] : $c}}]
    lappend checks uses_every_cell [list [expr {[llength $missing] ? "FAIL" : "ok"}] "instances of our cells: $ours[expr {[llength $missing] ? "; missing $missing" : ""}]"]
    set powered [timed powered { powered_netlist }]
    set n [timed magic { magic_on_gds }]
    lappend checks magic_drc [list [expr {$n == 0 ? "ok" : "FAIL"}] "Magic DRC full on 6_final.gds: $n errors"]
    set kn [timed klayout { catch {klayout_drc [file join $results 6_final.gds] inpulse_block [file join $work klayout.rpt]} r; set r }]
    lappend checks klayout_drc [list [expr {$kn eq "0" ? "ok" : "FAIL"}] "KLayout sky130A_mr.drc on 6_final.gds: $kn errors"]
    set lvs [timed lvs { block_lvs $powered }]
    lappend checks lvs [list [expr {$lvs eq "ok" ? "ok" : "FAIL"}] "netgen LVS, merged GDS vs powered netlist: $lvs"]
    set rcs [timed rcx { extract_rc }]
    lappend checks rcx [list [expr {[llength $rcs] == 3 ? "ok" : "FAIL"}] "OpenRCX SPEF at the kit's RC corners: [expr {[llength $rcs] ? [join $rcs {, }] : "none"}] of min, nom, max written"]
    foreach corner [dict keys $block_corners] {
        lassign [timed sta_$corner { sta_corner $corner }] setup hold uncon nolib limits
        set good [sta_good $setup $hold $uncon $nolib $limits]
        set cs [dict get $block_corners $corner]
        set detail "OpenSTA $corner ([dict get $cs kit], RC [dict get $cs rc]): worst setup slack $setup ns, worst hold slack $hold ns, unconstrained endpoints $uncon, limit violations $limits"
        if {$nolib ne ""} { append detail "; no Liberty at $corner for [join $nolib {, }]" }
        lappend checks sta_$corner [list [expr {$good ? "ok" : "FAIL"}] $detail]
    }
}
set f [open [file join $work checks.txt] w]
foreach {name r} $checks { puts $f "$name [lindex $r 0] [lindex $r 1]" }
close $f
set f [open [file join $work times.txt] w]
foreach {k v} $::times { puts $f "$k $v s" }
close $f
write_doc $checks $stats
foreach {name r} $checks { puts "block $name [lindex $r 0] [lindex $r 1]" }
