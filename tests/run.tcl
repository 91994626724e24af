# The test runner (tcltest): asserts what `make check` built in build/.
# Ends with "N passed, N failed"; exits non-zero on any failure.
package require tcltest
namespace import ::tcltest::*
configure -verbose {}
set repo [file dirname [file dirname [file normalize [info script]]]]
cd $repo

proc read_lines {path} {
    if {![file exists $path]} { return {} }
    set f [open $path r]; set t [read $f]; close $f
    return [split [string trim $t] \n]
}
proc cells {} { lsort [lmap d [glob -nocomplain -type d cells/*] {file tail $d}] }
set fault_kinds {spacing.magic spacing.klayout contact.lvs swap.lvs swap.func inner.lvs inner.func lef.lef}
set required_checks {drc_taps klayout_taps drc_array klayout_array template rebuild devices lvs func_tt func_ss lef lef_equal lef_size pingrid}
set tap_checks {drc_taps klayout_taps drc_array klayout_array template rebuild dc_ties lef lef_equal lef_size}

set ::passed 0; set ::failed 0
proc outcome {name ok detail} {
    test $name $detail -body { set ok } -result 1
    if {$ok} { incr ::passed } else { incr ::failed; puts "FAILED $name: $detail" }
}

# per-cell checks: every required check present and ok
foreach {cell file req} [concat [join [lmap c [cells] {list $c build/$c/checks.txt $required_checks}]] \
                             [list inpulse__tap_1 build/tap/checks.txt $tap_checks]] {
    set seen [dict create]
    foreach line [read_lines $file] {
        if {[regexp {^(\S+) (ok|FAIL) (.*)$} $line -> name status detail]} {
            dict set seen $name [list $status $detail]
        }
    }
    foreach name $req {
        if {[dict exists $seen $name]} {
            lassign [dict get $seen $name] status detail
            outcome $cell.$name [expr {$status eq "ok"}] $detail
        } else {
            outcome $cell.$name 0 "check did not run (no line in $file)"
        }
    }
}

# Liberty: every corner replayed from its committed record (decks match their digests, Liberty
# byte-equal), a stale record caught, read by OpenSTA and yosys, one arc re-simulated within 10 %,
# and the halved-delay copy caught; the fresh cells' tt Liberty simulated afresh and byte-equal
foreach cell [cells] {
    set seen [dict create]
    if {![file exists lib/liberty/${cell}__tt_025C_1v80.lib]} {
        outcome $cell.liberty.committed 0 "no committed Liberty in lib/liberty/ for $cell"
        continue
    }
    foreach line [read_lines build/libcheck/$cell.txt] {
        if {[regexp {^(\S+) (ok|FAIL) ?(.*)$} $line -> name status detail]} { dict set seen $name [list $status $detail] }
    }
    foreach name {replay_tt_025C_1v80 replay_ss_100C_1v60 replay_ff_n40C_1v95 stale_record_caught sta_tt_025C_1v80 sta_ss_100C_1v60 sta_ff_n40C_1v95 resim halved_delay_caught} {
        if {[dict exists $seen $name]} {
            lassign [dict get $seen $name] status detail
            outcome $cell.liberty.$name [expr {$status eq "ok"}] $detail
        } else { outcome $cell.liberty.$name 0 "not run (build/libcheck/$cell.txt)" }
    }
}
# the cells whose tt Liberty is simulated afresh: Liberty and deck digests equal to the committed ones
set fresh [lsearch -all -inline -not [split [join [read_lines flow/char/fresh_cells] " "] " "] ""]
outcome liberty.fresh_cells [expr {[llength $fresh] > 0}] "cells simulated afresh at tt: $fresh"
foreach cell $fresh {
    set seen [dict create]
    foreach line [read_lines build/libcheck/$cell.fresh.txt] {
        if {[regexp {^(\S+) (ok|FAIL) ?(.*)$} $line -> name status detail]} { dict set seen $name [list $status $detail] }
    }
    foreach name {equal_tt_025C_1v80 record_tt_025C_1v80} {
        if {[dict exists $seen $name]} {
            lassign [dict get $seen $name] status detail
            outcome $cell.liberty.fresh.$name [expr {$status eq "ok"}] $detail
        } else { outcome $cell.liberty.fresh.$name 0 "not run (build/libcheck/$cell.fresh.txt)" }
    }
}

# ORFS synthesis (SWAP_ARITH_OPERATORS=1) of a design of ours with our tt Liberty beside the kit's:
# the writer's Liberty (replayed records) synthesizes; the Liberty as committed before the
# statetable (tests/cases/synth/before/) stops synthesis with yosys's abc9_box error
foreach {name file} {synth_orfs build/synth/synth_orfs.txt synth_orfs_old_caught build/synth/synth_orfs_old.txt} {
    set line [lindex [read_lines $file] 0]
    outcome liberty.$name [regexp "^$name ok " $line] [expr {$line eq "" ? "not run ($file)" : $line}]
}

# the gates of issue 12 on every committed Liberty (flow/char/lib_gates.tcl): output limits,
# constraint and pulse-width tables never below a measured requirement (every recorded sweep
# point; the tightest midpoints simulated afresh), the pulsed latches' transparent arcs against
# OpenSTA at tt and ss
proc has_transparent_check {cell} {
    set ip [interp create]
    $ip eval {set spec [dict create]}
    $ip eval [list source cells/$cell/spec.tcl]
    set r [$ip eval {dict exists $spec transparent_check}]
    interp delete $ip
    return $r
}
foreach cell [cells] {
    foreach k {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
        set file build/libcheck/$cell.$k.gates.txt
        set names [list limits_$k midpoint_$k pins_$k energy_$k]
        if {[has_transparent_check $cell] && $k ne "ff_n40C_1v95"} { lappend names transparent_$k }
        set seen [dict create]
        foreach line [read_lines $file] {
            if {[regexp {^(\S+) (ok|FAIL) ?(.*)$} $line -> name status detail]} { dict set seen $name [list $status $detail] }
        }
        foreach name $names {
            if {[dict exists $seen $name]} {
                lassign [dict get $seen $name] status detail
                outcome $cell.liberty.$name [expr {$status eq "ok"}] $detail
            } else { outcome $cell.liberty.$name 0 "not run ($file)" }
        }
    }
}
# the extracted netlist in canonical element order (flow/netlist.tcl): the hand-written case and
# its shuffled copy agree, a changed value does not, the form is idempotent; and every cell's two
# extractions in make check (the checks' and the characterization's) are byte-equal
source flow/netlist.tcl
proc file_text {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
set canon [canonical_netlist_text [file_text tests/cases/netlist/rc_order.spice]]
set shuffled [canonical_netlist_text [file_text tests/cases/netlist/rc_order_shuffled.spice]]
outcome netlist.canonical_order [expr {[lrange [split $canon \n] 1 end] eq [lrange [split $shuffled \n] 1 end]}] \
    "rc_order.spice and its shuffled, turned-round copy have one canonical form (comment line aside)"
outcome netlist.canonical_idempotent [expr {[canonical_netlist_text $canon] eq $canon}] "canonical form of the canonical form"
set damaged [canonical_netlist_text [string map {" 98.25" " 98.26"} [file_text tests/cases/netlist/rc_order.spice]]]
outcome netlist.canonical_value_change [expr {$damaged ne $canon}] "one resistor changed by 0.01 ohm gives another canonical form"
set raw_swapped [string map {"C2 A Y" "C2 Y A"} [file_text tests/cases/netlist/rc_order.spice]]
outcome netlist.raw_order_differs [expr {$raw_swapped ne [file_text tests/cases/netlist/rc_order.spice] && [canonical_netlist_text $raw_swapped] eq $canon}] \
    "a capacitor turned round: bytes differ before, not after, the canonical form"
foreach cell [cells] {
    set a build/$cell/$cell.pex.spice
    set b build/char/$cell/ext/$cell.pex.spice
    set ok [expr {[file exists $a] && [file exists $b] && [file_text $a] eq [file_text $b]}]
    outcome $cell.extraction_repeatable $ok "two extractions in make check byte-equal ($a, $b)"
}

# extraction independent of the environment (tests/extract_env.tcl): the sort of the .ext cap
# lines (unit test and a damaged identity), Magic's order shown to change with the environment, and
# flow/extract.tcl giving one .ext and one netlist in two environments
foreach name {ext_sort_unit ext_sort_damaged extract_env_unsorted extract_env} {
    set line [lsearch -inline [read_lines build/extract_env.txt] "$name *"]
    outcome extraction.$name [regexp "^$name ok " $line] [expr {$line eq "" ? "not run (build/extract_env.txt)" : $line}]
}

# leakage (flow/char/leak_check.tcl, charlib.tcl leak_*), checked in a child interpreter that
# holds the characterization code: (a) every committed Liberty names every input and output pin in
# every leakage `when`; (b) every cell's leakage deck sets gmin to leak_gmin for its transient only
# (the part last in the whole deck) and measures two windows per state, an unsettled state is an
# error; the states cover every input combination with every stored bit; (c) one off nfet at tt
# (make: build/leak/off_tt_025C_1v80): ngspice's default gmin carries its bulk current, leak_gmin
# does not. Each check also runs on a damaged input, which it must reject.
set lk [interp create]
$lk eval [list cd $repo]
$lk eval {
    source flow/char/leak.tcl
    source flow/char/leak_check.tcl
    source flow/char/offcurrent.tcl
}
foreach path [lsort [glob -nocomplain lib/liberty/*.lib]] {
    set gaps [$lk eval [list liberty_when_gaps $path]]
    outcome liberty.leak_when.[file rootname [file tail $path]] [expr {![llength $gaps]}] \
        [expr {[llength $gaps] ? "[llength $gaps] gaps, first: [lindex $gaps 0]" : "every leakage when names every pin"}]
}
set fixture tests/cases/leak/complete.lib
file mkdir build/leak
set damaged build/leak/when_damaged.lib
set f [open $damaged w]; puts -nonewline $f [string map {{"CLK&!D&SE&Q"} {"CLK&!D&Q"}} [file_text $fixture]]; close $f
set twice build/leak/when_twice.lib
set f [open $twice w]; puts -nonewline $f [string map {{"CLK&!D&SE&Q"} {"!CLK&!D&!SE&!Q"}} [file_text $fixture]]; close $f
outcome leak.when_check [expr {![llength [$lk eval [list liberty_when_gaps $fixture]]] \
    && [string match "*omits SE*" [$lk eval [list liberty_when_gaps $damaged]]] \
    && [string match "*appears twice*" [$lk eval [list liberty_when_gaps $twice]]]}] \
    "$fixture passes; a copy with SE dropped from one when, and one with a state twice, are caught"

foreach cell [cells] {
    if {[catch {$lk eval [list apply {{cell} {
        set spec [read_spec $cell]
        set c [char_settings $spec tt_025C_1v80]
        set m [leak_model_of $c]
        set n [llength [lindex [leak_explore $m] 1]]
        set np [llength [dict get $m pins]]
        # states: a flop 2^(n+1), a latch 3*2^(n-1) (its bit follows the data while open), a pulse
        # generator 2^n, the sub register 2*3^k (each of k latches open, or closed at 0 or 1)
        set want [dict get [dict create ff [expr {2 << $np}] latch [expr {3 << ($np-1)}] plat [expr {3 << ($np-1)}] \
            pulse [expr {1 << $np}] sub [expr {2*int(pow(3, $np-1))}]] [dict get $c type]]
        set gaps [leak_model_gaps $m [dict get $spec inputs] [dict get $spec outputs]]
        if {$n != $want} { lappend gaps "$n states, $want expected" }
        set text [expr {[dict get $c type] eq "pulse" ? [pulse_leakage $c tt_025C_1v80] :
                        [dict get $c type] eq "sub" ? [sub_leakage $c tt_025C_1v80] : [deck_leakage $c tt_025C_1v80]}]
        lappend gaps {*}[leak_deck_gaps $text $n]
        if {[dict get $c type] ni {pulse sub}} {
            # the whole session deck: no other part's transient after the leakage gmin
            set ports [concat VGND VPWR VPB VNB [dict get $spec inputs] [dict get $spec outputs]]
            write_deck $cell tt_025C_1v80 $c $ports none.spice build/leak/$cell.sp
            set f [open build/leak/$cell.sp]; set deck [read $f]; close $f
            lappend gaps {*}[leak_deck_gaps $deck $n]
        }
        return [list $n $gaps]
    }} $cell]} res]} { set res [list 0 [list "error: $res"]] }
    lassign $res n gaps
    outcome $cell.leak_states [expr {![llength $gaps]}] \
        [expr {[llength $gaps] ? [join [lrange $gaps 0 2] "; "] : "$n states over every input and stored bit, gmin set for the leakage transient only"}]
}
# the same checks on damaged inputs: sdff_1 without its tied pins, a deck without the gmin line,
# one with the leakage part first, and results of an unsettled state or a wrong output level
if {[catch {$lk eval {
    set spec [read_spec inpulse__sdff_1]
    set c [char_settings $spec tt_025C_1v80]
    set m [leak_model $c]
    # the model before this change: the clock and the data only, the tied pins at their tie values
    set m0 [dict replace $m pins [list CLK D] init [dict create CLK 0 D 0]]
    set n [llength [lindex [leak_explore $m] 1]]
    set text [deck_leakage $c tt_025C_1v80]
    set ports [concat VGND VPWR VPB VNB [dict get $spec inputs] [dict get $spec outputs]]
    write_deck inpulse__sdff_1 tt_025C_1v80 $c $ports none.spice build/leak/first.sp {leakage tables}
    set f [open build/leak/first.sp]; set first [read $f]; close $f
    # results of every state settled to 1e-4 with Q at its level, then damaged
    set r [dict create]
    foreach st [lindex [leak_explore $m] 1] {
        lassign $st k cur bits
        set terms [leak_terms $m $cur $bits]
        dict set r L.[join $terms .] [list 0.02 0.020002 [expr {[lindex $bits 0] ? 1.8 : 0.0}]]
    }
    set key [lindex [dict keys $r] 3]
    set unsettled [dict replace $r $key [lreplace [dict get $r $key] 1 1 0.0204]]
    set level [dict replace $r $key [lreplace [dict get $r $key] 2 2 0.9]]
    list [llength [leak_model_gaps $m0 [dict get $spec inputs] [dict get $spec outputs]]] \
        [leak_deck_gaps [string map [list "option gmin=$::leak_gmin\n" ""] $text] $n] \
        [leak_deck_gaps $first $n] \
        [catch {leak_values $m $r 1.8}] [catch {leak_values $m $unsettled 1.8} e1] $e1 \
        [catch {leak_values $m $level 1.8} e2] $e2
}} dmg]} { set dmg [list 0 {} {} 1 0 $dmg 0 {}] }
lassign $dmg untied nogmin first okcatch c1 e1 c2 e2
outcome leak.damaged_model [expr {$untied > 0}] "sdff_1 with SE, SI not in its model: $untied gaps"
outcome leak.damaged_deck [expr {[llength $nogmin] && [llength $first]}] "no gmin line: [lindex $nogmin 0]; leakage part first: [lindex $first 0]"
outcome leak.settling [expr {!$okcatch && $c1 && [string match "*not settled*" $e1] && $c2 && [string match "*Q at 0.9 V*" $e2]}] \
    "settled results accepted; a 2 % change between the last two tenths rejected ($e1); Q at 0.9 V rejected"

set offlog build/leak/off_tt_025C_1v80/off.log
if {[file exists $offlog] && ![catch {$lk eval [list off_currents $offlog]} off]} {
    set dflt [dict get $off [$lk eval {set ::spice_gmin}]]
    set ours [dict get $off [$lk eval {set ::leak_gmin}]]
    lassign [dict get $dflt nfet] s0 ch0 b0
    lassign [dict get $ours nfet] s1 ch1 b1
    outcome leak.gmin_offcurrent [expr {[$lk eval [list gmin_negligible $ours]] && ![$lk eval [list gmin_negligible $dflt]] \
        && abs($ch1 - $ch0) < 0.01*$ch0}] \
        [format "off nfet_01v8 at tt: channel %.3g pA at both gmin; bulk %.3g pA at the default gmin, %.3g pA at the leakage part's" $ch1 $b0 $b1]
} else {
    outcome leak.gmin_offcurrent 0 "no off-current run ($offlog)"
}
interp delete $lk

# damaged copies: every damage of every cell caught
foreach cell [cells] {
    foreach k $::fault_kinds {
        set line [lindex [read_lines build/faults/$cell/$k.txt] 0]
        outcome $cell.fault.$k [regexp { caught } $line] [expr {$line eq "" ? "damage run missing" : $line}]
    }
}

# abutment arrays (flow/pairs.tcl): every ordered pair of our cells and each of ours beside twenty
# kit cells, every required pair present, Magic full DRC and the KLayout deck clean
foreach which {ours kit} {
    set lines [read_lines build/pairs/$which.txt]
    foreach k {complete magic klayout} {
        set name pairs_${which}_$k
        set line [lsearch -inline $lines "$name *"]
        outcome $name [regexp "^$name ok " $line] [expr {$line eq "" ? "not run (build/pairs/$which.txt)" : $line}]
    }
}

# lab graders: the reference scores full marks; the skeleton fails with one message per failing item
foreach lab [lsort [lmap d [glob -nocomplain -type d labs/\[0-9\]*] {file tail $d}]] {
    set ref [join [read_lines build/labs/$lab.ref.txt] \n]
    set full [regexp {grade: (\d+)/(\d+)} $ref -> got max]
    outcome lab.$lab.reference [expr {$full && $got == $max && [regexp {exit 0} $ref]}] \
        "reference layout: [expr {$full ? "$got/$max" : "no grade printed"}]"
    set skel [read_lines build/labs/$lab.skel.txt]
    set fails [llength [lsearch -all -regexp $skel {^\S+\s+0/\d+\s+FAIL: \S}]]
    set graded [regexp {grade: (\d+)/(\d+)} [join $skel \n] -> sgot smax]
    outcome lab.$lab.skeleton [expr {$graded && $sgot < $smax && $fails > 0 && [lsearch $skel "exit 1"] >= 0}] \
        "skeleton: [expr {$graded ? "$sgot/$smax, $fails failing items each with a message" : "no grade printed"}]"
}

# planted lab faults: the damaged reference fails the lab grader on the named items
foreach f [lsort [glob -nocomplain labs/*/planted.tcl]] {
    set lab [file tail [file dirname $f]]
    set line [lindex [lsearch -all -inline [read_lines build/labs/$lab.planted.txt] "planted *"] end]
    outcome lab.$lab.planted [regexp {^planted \S+ caught } $line] [expr {$line eq "" ? "planted fault did not run" : $line}]
}

# no cell equals a kit cell, nor holds one in a window of its width (KLayout XOR of diff, poly,
# li1, met1, four orientations, flow/xor_kit.py)
set xor [read_lines build/xor.txt]
foreach cell [concat [cells] inpulse__tap_1] {
    set line [lsearch -inline $xor "$cell *"]
    # a cell compared with no kit cell is not run, never a pass
    set ok [expr {[regexp {xor_min_um2 ([0-9.]+)} $line -> a] && $a > 0}]
    outcome xor.$cell $ok [expr {$line eq "" ? "not compared" : $line}]
}
set self [lindex [read_lines build/xor_selftest.txt] 0]
outcome xor.selftest [regexp {xor_min_um2 0\.0000 \(sky130_fd_sc_hd__dlxtp_1 R0 at x 0\.00\)} $self] "kit dlxtp_1 against the kit finds itself: $self"
set win [lindex [read_lines build/xor_window.txt] 0]
outcome xor.window [regexp {xor_min_um2 0\.0000 \(sky130_fd_sc_hd__dlxtp_1 R0 at x 0\.92\)} $win] "the kit's dlxtp_1 between two fill cells is found in its window: $win"

# grader robustness: clear message and a zero, never a crash
foreach case {missing empty garbled wrongtop labels nonconverge} {
    set line [lindex [read_lines build/robust/$case.txt] end]
    outcome robust.$case [regexp "^robust $case ok " $line] [expr {$line eq "" ? "case did not run" : $line}]
}

# the routed block: every check of block/run.tcl ok
set seen [dict create]
foreach line [read_lines build/block/checks.txt] {
    if {[regexp {^(\S+) (ok|FAIL) (.*)$} $line -> name status detail]} { dict set seen $name [list $status $detail] }
}
foreach name {liberty orfs route_drc uses_every_cell magic_drc klayout_drc lvs rcx sta_tt sta_ss sta_ff} {
    if {[dict exists $seen $name]} {
        lassign [dict get $seen $name] status detail
        outcome block.$name [expr {$status eq "ok"}] $detail
    } else { outcome block.$name 0 "not run (build/block/checks.txt)" }
}

# the block's spec at every corner: what OpenSTA applied equals block/spec.tcl (tests/block_spec.tcl)
foreach corner {tt ss ff} {
    set line [lsearch -inline [read_lines build/block/spec.txt] "spec_$corner *"]
    outcome block.spec_$corner [regexp "^spec_$corner ok " $line] [expr {$line eq "" ? "not run (build/block/spec.txt)" : $line}]
}

# a wrong kit name, or a kit root without sky130A, stops make with a message that names it
foreach {name envset want} [list kit_name {PDK=nokit} {nokit} kit_root [list PDK_ROOT=[file normalize build/no_such_root]] {no kit sky130A under PDK_ROOT}] {
    set rc [catch {exec env {*}$envset make -n lef 2>@1} out]
    outcome pdk.$name [expr {$rc != 0 && [string first $want $out] >= 0}] "make with [join $envset]: [lindex [split [string trim $out] \n] 0]"
}

# reference documents: the committed copies are listed in their index
foreach f [glob -nocomplain docs/references/*.txt] {
    set idx [join [read_lines docs/references/INDEX.md] \n]
    outcome refs.[file tail $f] [string match *[file tail $f]* $idx] "listed in docs/references/INDEX.md"
}

# Every gate at its limits, both sides, and on the values committed before it; one table of the
# gates and their cases, build/gates.md (make docs copies it to docs/gates.md). Each row: the
# gate, the file its cases come from, the cases (a line "<case> ok|FAIL <detail>" each)
set template_cases {}
foreach rule {nwell hvtp nsdm psdm ndiff pdiff poly} { lappend template_cases template_${rule}_past template_${rule}_inside }
lappend template_cases template_before_sub4_1 template_before_sspl_1
set drc_cases {drc_at_rule_magic drc_at_rule_klayout}
foreach layer {li1 met1 poly diff} { foreach k {width spacing} { foreach deck {magic klayout} { lappend drc_cases drc_${layer}_${k}_$deck } } }
set band_cases {}
foreach lab [lsort [lmap d [glob -type d labs/\[0-9\]*] {file tail $d}]] { foreach t {lo_minus lo hi hi_plus} { lappend band_cases band_${lab}_$t } }
set gates [list \
    "DRC width and spacing, li1/met1/poly/diff, Magic and KLayout" build/gatefaults/drc_limits.txt $drc_cases \
    "template bands" build/gatefaults/template.txt $template_cases \
    "rebuild from place.tcl" build/gatefaults/rebuild.txt {rebuild_copy rebuild_damage_caught} \
    "extraction independent of the environment" build/extract_env.txt {ext_sort_unit ext_sort_damaged extract_env_unsorted extract_env} \
    "pin grid, tap LEF class" build/gatefaults/lef_rules.txt {pingrid_inside pingrid_past pingrid_before tapclass_core} \
    "pair arrays with the earlier sub4_1/sspl_1" build/gatefaults/pairs_before.txt {pairs_before_caught} \
    "a broken tool is not a pass" build/gatefaults/stub_tools.txt {stub_klayout_spacing.klayout stub_netgen_contact.lvs stub_ngspice_swap.func stub_ngspice_planted} \
    "LVS device size" build/gatefaults/gate_lvs.txt {lvs_exact lvs_w_off lvs_l_off} \
    "LEF pin position" build/gatefaults/gate_lef.txt {lef_same lef_one_step} \
    "function logic levels" build/gatefaults/gate_func.txt {func_high_081 func_high_079 func_low_019 func_low_021} \
    "lab margin bands" build/gatefaults/gate_bands.txt $band_cases \
    "block slack and limits" build/gatefaults/gate_block.txt {block_setup_minus1ps block_hold_minus1ps block_one_limit block_zero block_limits_read block_limits_none} \
    "block spec (SDC values one step off, RC pairing)" build/block/spec.txt {spec_tt spec_damage_period spec_damage_uncertainty spec_damage_derate spec_damage_max_transition spec_damage_max_fanout spec_damage_output_load spec_damage_rc_swap} \
    "resim 10 % gate" build/libcheck/gate_resim.txt {resim_x1.11 resim_x0.89 resim_x1.09 resim_x0.91} \
    "output limits" build/libcheck/gates_limits.txt {gate_limits_before gate_limits_over gate_limits_under} \
    "constraint tables against the sweep" build/libcheck/gates_midpoint.txt {gate_midpoint_before_ppcff_1 gate_midpoint_before_c2latch_1 gate_midpoint_low gate_midpoint_high gate_midpoint_variants} \
    "transparent arcs against OpenSTA" build/libcheck/gates_transparent.txt {gate_transparent_before gate_transparent_slow gate_transparent_fast} \
    "input pins and event energies" build/libcheck/gates_pins.txt {gate_pins_before_sdff_1 gate_energy_before_pgen5_1} \
]
set md "# Gates at their limits\n\nGenerated by tests/run.tcl from make check's results (make docs copies it here). Every case must\nbehave as stated: a case past a limit fails the gate, a case at or inside it passes.\n\n| gate | case | behaved | detail |\n|---|---|---|---|\n"
foreach {title file names} $gates {
    set lines [read_lines $file]
    foreach name $names {
        set line [lsearch -inline $lines "$name *"]
        set ok [regexp "^[string map [list . {\.}] $name] ok " $line]
        outcome gate.$name $ok [expr {$line eq "" ? "not run ($file)" : $line}]
        regexp "^\\S+ \\S+ (.*)$" $line -> detail
        append md "| $title | $name | [expr {$ok ? "yes" : "NO"}] | [expr {$line eq "" ? "not run" : [string map {| /} $detail]}] |\n"
    }
}
file mkdir build
set f [open build/gates.md w]; puts -nonewline $f $md; close $f

# every stage of make check ran to its end: a recipe that crashed is a failure, whatever it wrote
foreach line [read_lines build/stage_times.txt] {
    if {[regexp {^stage (\S+): \d+ s, exit (\d+)$} $line -> st rc]} { outcome stage.$st [expr {$rc == 0}] $line }
}
set nstages [llength [lsearch -all -regexp [read_lines build/stage_times.txt] {^stage \S+: \d+ s, exit}]]
outcome stage.all_ran [expr {$nstages == 4}] "$nstages of 4 stages recorded their exit status in build/stage_times.txt"
foreach line [read_lines build/stage_times.txt] { puts $line }
cleanupTests
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
