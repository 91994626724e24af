# Lab 5 phase bench for the five-phase pulse generator inpulse__pgen5_1: widths of CKT, CK4, CK3,
# CK2, CK1, their order and the gaps between neighbours, on the Magic-extracted netlist with R and
# C, ONE ngspice session per corner (the deck machinery is labs/04_pgen/pulse.tcl, sourced here).
#
# Loads (labs/05_pgen5/handout.md): each output drives the pulse inputs of four 4-bit sub shift
# registers, i.e. four SSASPL CKP gates (drawn as four extracted inpulse__ssaspl_1 latches whose
# D/DB alternate every period, so every pulse must write them) plus 15 fF of wire (the phase line
# runs along the 16-bit chain: four sub-registers of five 7-site latches, about 70 um of met1/met2
# at about 0.2 fF/um). The equivalent-capacitance model used by the function test, the grader and
# the Monte Carlo runs is 20 fF per output (four CKP gates of ~1.1 fF each, measured on the
# extracted SSASPL while it writes, plus the wire).
#
# Per corner: a nominal run with both loads (two CLK periods: the latches are written 1 then 0),
# then Monte Carlo with the *_mm section and the Ceq load, one period per sample, seeds SEED..
#   width  at 50 % of VDD;  gap = next output's rising 50 % crossing - this output's falling one;
#   gap10 = the same at 10 % of VDD (strict non-overlap).
# Required at every corner, nominal and every Monte Carlo sample: each width >= 1.5 x the SSASPL
# minimum pulse width at that corner (docs/ssaspl_margins.md) and each gap >= MIN_GAP.
#
# usage (repo root): tclsh labs/05_pgen5/phases.tcl ?-samples 200? ?-corners {tt ss ff sf fs}? ?-seed 1?
#                    ?-out build/inpulse__pgen5_1/phases? ?-mag layout.mag? ?-jobs N? ?-doc FILE?
# writes OUT/phases.txt and OUT/<corner>.{spice,log} (+ <corner>_mc.cir). -jobs and -doc as in
# labs/04_pgen/pulse.tcl (at most N corner sessions at once; FILE: command line and tables).
source [file join [file dirname [file normalize [info script]]] .. 04_pgen pulse.tcl]
set ::p5_here [file dirname [file normalize [info script]]]

# minimum gap (ns, 50 % crossings) required between neighbouring phases, every corner
set ::p5_min_gap 0.10

# gaps of one run and period: list of {pair gap gap10}
proc p5_gaps {cell vals k suf} {
    set outs [pg_get $cell outs]
    set res {}
    foreach a [lrange $outs 0 end-1] b [lrange $outs 1 end] {
        lassign [pg_pulse $vals $a $k $suf] w r f n2 pk lo rl fl
        lassign [pg_pulse $vals $b $k $suf] w2 r2 f2 n22 pk2 lo2 rl2 fl2
        set g nan; set g10 nan
        if {$f ne "nan" && $r2 ne "nan" && $f != -1 && $r2 != -1} { set g [expr {$r2 - $f}] }
        if {$fl ne "nan" && $rl2 ne "nan" && $fl != -1 && $rl2 != -1} { set g10 [expr {$rl2 - $fl}] }
        lappend res [list $a-$b $g $g10]
    }
    return $res
}

# ---- margin for the lab 5 grader: the smallest gap at ss (ns), Ceq load. Fails (with the reason)
# when a phase is missing, doubled, out of order, or narrower than 1.5 x the SSASPL minimum at ss.
proc pgen5_gap_ss {cell pex dir} {
    set runs [pg_run $cell [dict create corner ss netlist $pex lat "" nper 2 samples 0 seed 1 name margin_ss] $dir]
    lassign [lindex $runs 0] tag seed vals
    set vdd [corner ss vdd]
    set wmin [expr {$::pg_ratio * [dict get $::ssaspl_mpw ss]}]
    foreach o [pg_get $cell outs] {
        lassign [pg_pulse $vals $o 2 _c] w r f n2 pk
        if {$w eq "nan" || $r == -1} { error "no $o pulse at ss" }
        if {$n2 ne "nan" && $n2 != -1} { error "more than one $o pulse per CLK edge at ss" }
        if {$pk < 0.9*$vdd} { error [format "%s peaks at %.3f V, below 90 %% of VDD" $o $pk] }
        if {$w < $wmin} { error [format "%s is %.3f ns wide, below 1.5 x the SSASPL minimum (%.3f ns)" $o $w $wmin] }
    }
    set gmin 1e9
    foreach g [p5_gaps $cell $vals 2 _c] {
        lassign $g pair gap
        if {$gap eq "nan"} { error "gap $pair not measurable" }
        set gmin [expr {min($gmin, $gap)}]
    }
    return $gmin
}

if {[info script] eq $argv0} {
    set cell inpulse__pgen5_1
    array set opt [list -samples 200 -corners {tt ss ff sf fs} -seed 1 -jobs 0 -doc "" \
        -out [file join $::repo build $cell phases] -mag [file join $::repo cells $cell $cell.mag]]
    array set opt $argv
    set out [file normalize $opt(-out)]
    file mkdir $out
    set pex [pg_extract [file normalize $opt(-mag)] [file join $out ext]]
    set lat [pg_extract [file join $::repo cells inpulse__ssaspl_1 inpulse__ssaspl_1.mag] [file join $out ext_ssaspl]]
    set pids {}
    foreach c $opt(-corners) {
        set o [dict create corner $c netlist $pex lat $lat nper 2 mc_nper 1 samples $opt(-samples) seed $opt(-seed)]
        set script "source [list [file join $::pg_here pulse.tcl]]\npg_run $cell [list $o] [list [file join $out $c]]\n"
        set sf [file join $out $c.run.tcl]
        set f [open $sf w]; puts $f $script; close $f
        pg_throttle $pids $opt(-jobs)
        lappend pids [exec tclsh $sf >& [file join $out $c.run.log] &]
    }
    foreach p $pids { while {![catch {exec kill -0 $p}]} { after 5000 } }
    set outs [pg_get $cell outs]
    set lines {}
    lappend lines "# $cell phase bench: extracted R+C netlists; each output loaded by [pg_get $cell nlat] extracted SSASPL latches + [pg_get $cell wire_ff] fF wire"
    lappend lines "# (Monte Carlo and 'Ceq' columns: [pg_get $cell ceq_ff] fF per output). Widths at 50 % VDD (ns); gap = rise(next) - fall(this) at 50 % VDD,"
    lappend lines "# gap10 at 10 % VDD. Required: width >= $::pg_ratio x SSASPL minimum at the corner, gap >= $::p5_min_gap ns."
    set hdr [format "%-6s %6s" corner delay]
    foreach o $outs { append hdr [format " %6s" $o] }
    foreach a [lrange $outs 0 end-1] b [lrange $outs 1 end] { append hdr [format " %7s" "$a-$b"] }
    append hdr [format " %7s %7s %6s %7s %7s %6s %s" gap10 train ssaspl w/mpw Ceq_w Ceq_gap ok problems]
    lappend lines "" "## nominal, latch load (period 2; Ceq columns: the smallest width and gap of the Ceq copy)" $hdr
    set mclines {}
    foreach c $opt(-corners) {
        set vdd [corner $c vdd]
        set mpw [dict get $::ssaspl_mpw $c]
        set band [list [expr {$::pg_ratio*$mpw}] 10.0]
        set log [file join $out $c $c.log]
        set runs {}
        if {[file exists $log]} {
            set f [open $log r]; set text [read $f]; close $f
            foreach line [split $text \n] {
                if {[regexp {^(NOM|MC)(?:\s+([-+.0-9eE]+))?\s+(\S+=.*)$} $line -> tag seed rest]} {
                    set vals [dict create]
                    foreach kv $rest { lassign [split $kv =] k v; dict set vals $k [pg_num $v] }
                    lappend runs [list $tag $seed $vals]
                }
            }
        }
        if {![llength $runs]} { lappend lines "$c: no results (see $log)"; continue }
        # every requested Monte Carlo sample or none: a session cut short is an error
        if {$opt(-samples) > 0 && [llength $runs] - 1 != $opt(-samples)} {
            error "$c: [expr {[llength $runs] - 1}] of $opt(-samples) Monte Carlo samples in $log: the session did not finish"
        }
        lassign [lindex $runs 0] tag seed vals
        set tclk [expr {[pg_tk [pg_get $cell period] 2] + 0.05}]
        set row [format "%-6s %6.3f" $c [expr {[lindex [pg_pulse $vals CKT 2] 1] - $tclk}]]
        set wmin 1e9
        foreach o $outs {
            set w [lindex [pg_pulse $vals $o 2] 0]
            append row [format " %6.3f" $w]
            set wmin [expr {min($wmin, $w)}]
        }
        set g10min 1e9
        foreach g [p5_gaps $cell $vals 2 ""] {
            lassign $g pair gap g10
            append row [format " %7.3f" $gap]
            set g10min [expr {min($g10min, $g10)}]
        }
        set train [expr {[lindex [pg_pulse $vals CK1 2] 2] - $tclk}]
        set cw 1e9; set cg 1e9
        foreach o $outs { set cw [expr {min($cw, [lindex [pg_pulse $vals $o 2 _c] 0])}] }
        foreach g [p5_gaps $cell $vals 2 _c] { set cg [expr {min($cg, [lindex $g 1])}] }
        set errs [concat [pg_problems $cell $vals $vdd {1 2} $band $::p5_min_gap "" 1] \
                         [pg_problems $cell $vals $vdd {1 2} $band $::p5_min_gap _c 0]]
        append row [format " %7.3f %7.3f %6.3f %7.2f %7.3f %7.3f %6s %s" $g10min $train $mpw [expr {$wmin/$mpw}] $cw $cg \
            [expr {[llength $errs] ? "FAIL" : "ok"}] [join [lrange $errs 0 2] {; }]]
        lappend lines $row
        # Monte Carlo: per sample the smallest width and the smallest gap
        set ws {}; set gs {}; set g10s {}; set nbad 0; set firstbad ""
        foreach run [lrange $runs 1 end] {
            lassign $run tag seed vals
            set wm 1e9; set gm 1e9; set g10m 1e9
            foreach o $outs { set wm [expr {min($wm, [lindex [pg_pulse $vals $o 1 _c] 0])}] }
            foreach g [p5_gaps $cell $vals 1 _c] { lassign $g p gg g10; set gm [expr {min($gm, $gg)}]; set g10m [expr {min($g10m, $g10)}] }
            lappend ws $wm; lappend gs $gm; lappend g10s $g10m
            set errs [pg_problems $cell $vals $vdd {1} $band $::p5_min_gap _c 0]
            if {[llength $errs]} { incr nbad; if {$firstbad eq ""} { set firstbad "seed $seed: [lindex $errs 0]" } }
        }
        if {[llength $ws]} {
            lassign [pg_stats $ws] a b cc d
            lassign [pg_stats $gs] e f2 g h
            lassign [pg_stats $g10s] g10lo
            lappend mclines [format "%-6s %7d | %7.3f %7.3f %7.4f %7.3f %6.2f | %7.3f %7.3f %7.4f %7.3f %7.3f | %5d %s" \
                $c [llength $ws] $a $b $cc $d [expr {$a/$mpw}] $e $f2 $g $h $g10lo $nbad $firstbad]
        }
    }
    if {[llength $mclines]} {
        lappend lines "" "## Monte Carlo mismatch (*_mm sections, Ceq load, seeds $opt(-seed)..): per sample the smallest width and the smallest gap over the phases (ns)"
        lappend lines [format "%-6s %7s | %7s %7s %7s %7s %6s | %7s %7s %7s %7s %7s | %5s" corner samples wmin wmean wsigma wmax min/mpw gmin gmean gsigma gmax gap10min fails]
        lappend lines {*}$mclines
    }
    set f [open [file join $out phases.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    if {$opt(-doc) ne ""} { pg_doc $opt(-doc) labs/05_pgen5/phases.tcl $argv $lines }
}
