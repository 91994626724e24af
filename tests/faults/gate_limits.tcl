# The other gates at their limits, both sides (issue 14), one "<case> ok|FAIL <detail>" line each:
#   lvs       a device's W or L in the reference netlist 0.01 um off must fail, exact passes
#   resim     the re-simulated table delay 11 % high or low must fail, 9 % high or low passes
#   lef       a pin moved one grid step (5 nm) must fail
#   func      an output at 0.79 / 0.21 VDD reads as neither level (fail), 0.81 / 0.19 as 1 / 0
#   bands     each lab's margin 1 ps outside its pass band fails, exactly at either edge passes
#   block     a worst setup or hold slack of -1 ps fails, so does one limit violation; 0 passes
# usage: tclsh tests/faults/gate_limits.tcl lvs|resim|lef|func|bands|block
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
source flow/checks.tcl
source flow/func.tcl
source flow/liberty_read.tcl
source tests/faults/lib_edit.tcl
set ::work [file normalize build/gate_limits]
file mkdir $::work

proc report {name ok detail} { puts "$name [expr {$ok ? "ok" : "FAIL"}] $detail" }
proc file_text {p} { set f [open $p r]; set t [read $f]; close $f; return $t }

# sources a file at global level (scripts that test `info script` against argv0)
proc use {f} { uplevel #0 [list source $f] }

proc gate_lvs {} {
    set cell inpulse__ssaspl_1
    set lay build/$cell/$cell.lvs.spice
    set cdl cells/$cell/$cell.cdl
    set r [run_lvs $lay $cdl $cell $::work/lvs_exact.rpt]
    report lvs_exact [expr {$r eq "ok"}] "the reference netlist as committed: $r"
    foreach {name from to} {lvs_w_off "w=0.65 l=0.15" "w=0.64 l=0.15" lvs_l_off "w=0.65 l=0.15" "w=0.65 l=0.16"} {
        set t [file_text $cdl]
        set i [string first $from $t]
        set copy [write_copy $name.cdl [string replace $t $i [expr {$i + [string length $from] - 1}] $to]]
        set r [run_lvs $lay $copy $cell $::work/$name.rpt]
        report $name [expr {$r eq "property errors"}] "one device $from -> $to in the reference: $r (must be property errors)"
    }
}

proc gate_resim {} {
    use flow/char/resim.tcl
    set cell inpulse__ssaspl_1
    set lib lib/liberty/${cell}__tt_025C_1v80.lib
    set ::env(CHAR_PEX) [file normalize build/char/$cell/ext/$cell.pex.spice]
    set ::resim_reuse 1
    set c [char_settings [read_spec $cell] tt_025C_1v80]
    set o [lindex [dict get $c outputs] 0]
    set ck [dict get $c clock]
    set text [lib_text $lib]
    foreach {k must} {1.11 fail 0.89 fail 1.09 pass 0.91 pass} {
        lassign [pin_span $text $o] a b
        set copy [write_copy resim_$k.lib [map_tables $text $a $b "related_pin : \"$ck\";\\s*timing_type : \"rising_edge\"" cell_rise [list scale $k]]]
        if {[catch {resim $cell $copy} ok]} { report resim_x$k 0 "resim did not run: $ok"; continue }
        report resim_x$k [expr {$must eq "fail" ? !$ok : $ok}] "$ck -> $o cell_rise x$k must $must the 10 % gate"
    }
}

proc gate_lef {} {
    use tests/faults/damage.tcl
    set cell inpulse__ssaspl_1
    set mag cells/$cell/$cell.mag
    set pin [lindex [dict get [load_spec $cell] inputs] 0]
    foreach {name d must} {lef_same 0.0 pass lef_one_step 0.005 fail} {
        set copy [moved_pin_lef lib/lef/$cell.lef $pin $::work/$name.lef $d]
        lassign [check_lef $mag $::work $copy] st detail
        report $name [expr {$must eq "fail" ? $st eq "FAIL" : $st eq "ok"}] "pin $pin moved $d um must $must: $detail"
    }
}

proc gate_func {} {
    set spec [dict create outputs {Q} swing {}]
    set vdd [corner tt vdd]
    foreach {name e frac must} {func_high_081 1 0.81 pass func_high_079 1 0.79 fail func_low_019 0 0.19 pass func_low_021 0 0.21 fail} {
        set errors [compare_function $spec [list [list $e]] [dict create s0_q [expr {$frac*$vdd}]] tt]
        set failed [expr {[llength $errors] > 0}]
        report $name [expr {$must eq "fail" ? $failed : !$failed}] "expected $e, output at [format %.2f $frac] VDD must $must: [expr {$failed ? [lindex $errors 0] : "read as $e"}]"
    }
}

# each lab's grader with its margin replaced by a value at or 1 ps beyond a band edge
proc fixed_margin {args} { return $::fixed_margin }
proc gate_bands {} {
    use flow/grade.tcl
    foreach check [lsort [glob labs/*/check.tcl]] {
        set lab [file tail [file dirname $check]]
        if {![regexp {set config \{(.*?)\n\}} [file_text $check] -> body]} { report band_$lab 0 "no config in $check"; continue }
        set config [string map [list "\n" " "] $body]
        set cell [dict get $config cell]
        dict set config margin_proc fixed_margin
        dict set config only [list [dict get $config margin_name]]
        lassign [dict get $config margin_band] lo hi
        set ::env(GRADE_REUSE) [file normalize build/$cell]
        foreach {tag v must} [list lo_minus [expr {$lo - 0.001}] fail lo $lo pass hi $hi pass hi_plus [expr {$hi + 0.001}] fail] {
            set ::fixed_margin $v
            lassign [grade_lab $config [file normalize cells/$cell/$cell.mag]] total max items
            set pts [lindex $items 1]
            report band_${lab}_$tag [expr {$must eq "fail" ? $pts == 0 : $pts == 2}] "[dict get $config margin_name] = $v in band $lo..$hi must $must: [lindex $items 3]"
        }
    }
}

proc gate_block {} {
    use block/sta_verdict.tcl
    foreach {name setup hold limits must} {block_setup_minus1ps -0.001 0.1 0 fail block_hold_minus1ps 0.1 -0.001 0 fail
                                           block_one_limit 0.1 0.1 1 fail block_zero 0 0 0 pass} {
        set good [sta_good $setup $hold 0 "" $limits]
        report $name [expr {$must eq "fail" ? !$good : $good}] "worst setup $setup ns, hold $hold ns, $limits limit violations must $must"
    }
    # the count read from OpenSTA's report_check_types -violators: a report of a routed block at ss
    # with two max slew violations, and an empty one (tests/cases/block/)
    foreach {name file want} {block_limits_read tests/cases/block/limits_violated.txt 2 block_limits_none tests/cases/block/limits_none.txt 0} {
        set n [limit_violations $file]
        report $name [expr {$n == $want}] "$file: $n violations read, $want in the report"
    }
}

gate_[lindex $argv 0]
