# Lab 4 pulse bench for the pulse generators (inpulse__pgen_1; labs/05_pgen5/phases.tcl reuses the
# procs for inpulse__pgen5_1). Everything runs on Magic-extracted netlists with parasitic R and C,
# ONE ngspice session per corner (the model library loads once; nominal run and Monte Carlo loop
# inside .control).
#
# Circuit of one session: two copies of the generator share CLK (0.1 ns linear ramps, period P).
#   copy 1 (outputs as named): each output drives NLAT extracted SSASPL latches (their CKP gate)
#          plus a wire capacitance WIRE_FF. The latches' D/DB alternate every period, so every
#          pulse must write them (1 in odd periods, 0 in even ones).
#   copy 2 (outputs <name>_c): each output drives one equivalent capacitor CEQ_FF (the function
#          test and the graders use this lighter load model).
# Per period k and output o, from the CLK rising edge t_k to t_k + P:
#   w   width at 50 % of VDD: falling minus rising crossing (the integral of v(o) > VDD/2 when a
#       crossing is missing, so a missing pulse reads 0)
#   r f first rising / falling 50 % crossing; n2 a second rising crossing (must not exist);
#   rl fl the same at 10 % of VDD (strict non-overlap of neighbouring phases)
#   pk  peak; lo = max of v(o) in the quiet window at the end of the period (after every pulse
#       and, for pgen_1, after the falling CLK edge)
#   latches: Q of every load latch at the end of the period.
# Monte Carlo: the *_mm model section, mc_mm_switch = 0 for the nominal run, then N samples with
# `setseed s; reset; tran` (seeds SEED .. SEED+N-1).
#
# usage (repo root): tclsh labs/04_pgen/pulse.tcl ?-samples 200? ?-corners {tt ss ff sf fs}? ?-seed 1?
#                    ?-out build/inpulse__pgen_1/pulse? ?-mag layout.mag? ?-jobs N? ?-doc FILE?
# writes OUT/pulse.txt (tables) and OUT/<corner>.{spice,log}; extracts the cell and the SSASPL
# load into OUT first. -jobs: at most N corner sessions at once (default 0: all corners at once).
# -doc: also writes FILE (markdown: the command line and the tables as they are printed).
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
set ::pg_here [file dirname [file normalize [info script]]]
source [file join $::pg_here .. .. flow checks.tcl]

# SSASPL minimum pulse width per corner (ns, worse of the two write directions), nominal, from
# docs/ssaspl_margins.md (labs/03_ssaspl/margins.tcl, extracted cell, 50 ps ramps).
set ::ssaspl_mpw {tt 0.169 ss 0.374 ff 0.102 sf 0.125 fs 0.281}
# SSASPL pulse width that passed all 500 Monte Carlo samples at ss (docs/ssaspl_margins.md)
set ::ssaspl_mc_ss 0.500
# the margin we require: width >= RATIO x the SSASPL minimum at the same corner
set ::pg_ratio 1.5

# bench settings of each generator
set ::pg_cfg {
    inpulse__pgen_1 {outs {CKP} period 5.0 quiet {2.2 5.0} nlat 4 wire_ff 5 ceq_ff 10}
    inpulse__pgen5_1 {outs {CKT CK4 CK3 CK2 CK1} period 14.0 quiet {11.0 14.0} nlat 4 wire_ff 15 ceq_ff 20}
}
proc pg_get {cell key} { dict get $::pg_cfg $cell $key }

# extract a cell's .mag into dir (flow/extract.tcl); returns the .pex.spice path
proc pg_extract {mag dir} {
    file mkdir $dir
    extract_cell $mag $dir
    set pex [file join $dir [file rootname [file tail $mag]].pex.spice]
    if {![file exists $pex]} { error "extraction of $mag failed (see $dir)" }
    return $pex
}

# instance line: ports of netlist's subckt mapped through map (dict port -> net)
proc pg_inst {name netlist cell map} {
    set nets {}
    foreach p [subckt_ports $netlist $cell] {
        lappend nets [expr {[dict exists $map $p] ? [dict get $map $p] : $p}]
    }
    return "$name [join $nets] $cell\n"
}

# edge k (1-based) of CLK at t_k = 1 + (k-1) P (ns, start of the 0.1 ns ramp)
proc pg_tk {P k} { expr {1.0 + ($k-1)*$P} }

# the measurement block for one run; names are collected in ::pg_names
proc pg_meas {cell nper vdd lat} {
    set P [pg_get $cell period]
    lassign [pg_get $cell quiet] q0 q1
    set vh [expr {$vdd/2.0}]
    set x ""
    set ::pg_names {}
    foreach o [pg_get $cell outs] {
        foreach suf [expr {$lat ne "" ? {"" _c} : {_c}}] {
            set v "v([string tolower $o$suf])"
            set tag [string tolower $o$suf]
            append x "let a_$tag = $v gt $vh\n"
            for {set k 1} {$k <= $nper} {incr k} {
                set t0 [pg_tk $P $k]; set t1 [expr {$t0 + $P}]
                set n "${tag}_$k"
                append x "meas tran w_$n integ a_$tag from=${t0}n to=${t1}n\n"
                foreach {m kind lvl} {r rise 0.5 f fall 0.5 n2 rise 0.5 rl rise 0.1 fl fall 0.1} {
                    append x "let ${m}_$n = -1\n"
                    set which [expr {$m eq "n2" ? 2 : 1}]
                    append x "meas tran ${m}_$n when $v=[expr {$lvl*$vdd}] $kind=$which from=${t0}n to=${t1}n\n"
                }
                append x "meas tran pk_$n max $v from=${t0}n to=${t1}n\n"
                append x "meas tran lo_$n max $v from=[expr {$t0+$q0}]n to=[expr {$t0+$q1}]n\n"
                lappend ::pg_names w_$n r_$n f_$n n2_$n pk_$n lo_$n rl_$n fl_$n
            }
        }
        if {$lat ne ""} {
            for {set i 1} {$i <= [pg_get $cell nlat]} {incr i} {
                for {set k 1} {$k <= $nper} {incr k} {
                    set t [expr {[pg_tk $P [expr {$k+1}]] - 0.05}]
                    set n q_[string tolower $o]_${i}_$k
                    append x "meas tran $n find v(q_[string tolower $o]_$i) at=${t}n\n"
                    lappend ::pg_names $n
                }
            }
        }
    }
    return $x
}

proc pg_echo {tag} {
    set x "echo $tag"
    foreach n $::pg_names { append x " $n=\$&$n" }
    return "$x\n"
}

# The circuit of a run: the generator loaded by latches (lat = SSASPL netlist) and/or by Ceq.
proc pg_circuit {cell opts lat mm} {
    set corner [dict get $opts corner]
    set netlist [dict get $opts netlist]
    set nper [dict get $opts nper]
    set vdd [corner $corner vdd]
    set P [pg_get $cell period]
    set sec [corner $corner section]
    if {$mm} { append sec _mm }
    set x "* pulse bench $cell $corner[expr {$mm ? " (mismatch)" : ""}]\n.lib \"[model_lib]\" $sec\n"
    append x ".include \"[file normalize $netlist]\"\n"
    if {$lat ne ""} { append x ".include \"[file normalize $lat]\"\n" }
    append x ".temp [corner $corner temp]\n.option scale=1\n"
    append x "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    # CLK: nper+1 rising edges, high for P/2
    set pts "0 0"
    for {set k 1} {$k <= $nper + 1} {incr k} {
        set t [pg_tk $P $k]
        set h [expr {$t + $P/2.0}]
        append pts " ${t}n 0 [expr {$t+0.1}]n $vdd ${h}n $vdd [expr {$h+0.1}]n 0"
    }
    append x "VCLK CLK 0 PWL($pts)\n"
    set outs [pg_get $cell outs]
    if {$lat ne ""} {
        # D alternates 1, 0, 1 ... per period, changing 1 ns before each next rising edge
        set d "0 $vdd"; set db "0 0"; set lvl 1
        for {set k 1} {$k < $nper} {incr k} {
            set t [expr {[pg_tk $P [expr {$k+1}]] - 1.0}]
            set nl [expr {1-$lvl}]
            append d " ${t}n [expr {$lvl*$vdd}] [expr {$t+0.05}]n [expr {$nl*$vdd}]"
            append db " ${t}n [expr {$nl*$vdd}] [expr {$t+0.05}]n [expr {$lvl*$vdd}]"
            set lvl $nl
        }
        append x "VD D 0 PWL($d)\nVDB DB 0 PWL($db)\n"
        append x [pg_inst Xdut $netlist $cell {}]
        foreach o $outs {
            append x "Cw_$o $o 0 [pg_get $cell wire_ff]f\n"
            for {set i 1} {$i <= [pg_get $cell nlat]} {incr i} {
                set lo [string tolower $o]
                append x [pg_inst XL_${o}_$i $lat inpulse__ssaspl_1 [list CKP $o Q q_${lo}_$i QB qb_${lo}_$i]]
            }
        }
    }
    set map {}
    foreach o $outs { dict set map $o ${o}_c }
    append x [pg_inst Xcap $netlist $cell $map]
    foreach o $outs { append x "Ceq_$o ${o}_c 0 [pg_get $cell ceq_ff]f\n" }
    return $x
}

# One session (deck name.spice): the nominal run (tag NOM) of the generator loaded by latches
# (when opts lat is an SSASPL netlist) and by Ceq; then, when samples > 0, the session sources a
# second circuit (name_mc.cir: Ceq load only, the *_mm model section) and runs the Monte Carlo
# samples (tag MC <seed>). Returns {deck mc-circuit}.
# opts: corner netlist lat nper samples seed ?mc_nper? (periods of the Monte Carlo runs)
proc pg_deck {cell opts name} {
    set corner [dict get $opts corner]
    set lat [dict get $opts lat]
    set nper [dict get $opts nper]
    set samples [dict get $opts samples]
    set vdd [corner $corner vdd]
    set tstop [expr {[pg_tk [pg_get $cell period] [expr {$nper+1}]]}]
    set x [pg_circuit $cell $opts $lat 0]
    append x ".control\nset noaskquit\ntran 20p ${tstop}n\n[pg_meas $cell $nper $vdd $lat][pg_echo NOM]destroy all\n"
    set mc ""
    if {$samples > 0} {
        set mcn [expr {[dict exists $opts mc_nper] ? [dict get $opts mc_nper] : $nper}]
        set mcopts [dict replace $opts nper $mcn]
        set mc "[pg_circuit $cell $mcopts "" 1].end\n"
        set meas [pg_meas $cell $mcn $vdd ""]
        set tstop [expr {[pg_tk [pg_get $cell period] [expr {$mcn+1}]]}]
        set s0 [dict get $opts seed]
        append x "source ${name}_mc.cir\nlet k = 0\n"
        append x "while k < $samples\n let sd = $s0 + k\n setseed \$&sd\n reset\n tran 20p ${tstop}n\n"
        append x $meas
        append x [string map {"echo MC" "echo MC \$&sd"} [pg_echo MC]]
        append x " destroy all\n let k = k + 1\nend\n"
    }
    append x "quit\n.endc\n.end\n"
    return [list $x $mc]
}

# a measured value, or "nan" when ngspice printed something else
proc pg_num {v} {
    if {[string is double -strict $v] && ![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]} { return $v }
    return nan
}

# run one session; returns a list of runs, each {tag seed values-dict}
proc pg_run {cell opts dir} {
    set dir [file normalize $dir]
    prepare_run_dir $dir
    set corner [dict get $opts corner]
    set name [expr {[dict exists $opts name] ? [dict get $opts name] : $corner}]
    set deck [file join $dir $name.spice]
    lassign [pg_deck $cell $opts $name] text mc
    set f [open $deck w]; puts -nonewline $f $text; close $f
    if {$mc ne ""} { set f [open [file join $dir ${name}_mc.cir] w]; puts -nonewline $f $mc; close $f }
    set cwd [pwd]; cd $dir
    # stderr to its own file: ngspice's unbuffered warnings would otherwise land inside the long
    # NOM/MC echo lines of the block-buffered stdout (seen: pgen5 NOM line cut at a 4 KiB boundary)
    catch {exec timeout $::hang_guard ngspice -b [file tail $deck] > $name.log 2> $name.err}
    cd $cwd
    set f [open [file join $dir $name.log] r]; set text [read $f]; close $f
    set f [open [file join $dir $name.err] r]; append text \n [read $f]; close $f
    set runs {}
    foreach line [split $text \n] {
        if {[regexp {^(NOM|MC)(?:\s+([-+.0-9eE]+))?\s+(\S+=.*)$} $line -> tag seed rest]} {
            set vals [dict create]
            foreach kv $rest {
                lassign [split $kv =] k v
                dict set vals $k [pg_num $v]
            }
            lappend runs [list $tag $seed $vals]
        }
    }
    if {![llength $runs]} {
        set why "no results"
        regexp -nocase -line {^.*(error|singular|abort|timestep too small).*$} $text why
        error "ngspice gave no pulse measurements for $cell at $corner: [string trim $why] (see [file join $dir $name.log])"
    }
    return $runs
}

# per-output summary of one run and period: {w r f n2 pk lo rl fl} in ns / V (suffix "" or _c);
# rl fl: rising / falling crossings of 10 % of VDD
proc pg_pulse {vals o k {suf ""}} {
    set n [string tolower $o$suf]_$k
    set r {}
    foreach m {w r f n2 pk lo rl fl} {
        set v nan
        if {[dict exists $vals ${m}_$n]} { set v [dict get $vals ${m}_$n] }
        if {$m in {w r f n2 rl fl} && $v ne "nan" && $v != -1} { set v [expr {$v*1e9}] }
        lappend r $v
    }
    # width from the two crossings when both exist (precise); the integral otherwise
    lassign $r w rr ff
    if {$rr ne "nan" && $ff ne "nan" && $rr != -1 && $ff != -1 && $ff > $rr} { lset r 0 [expr {$ff - $rr}] }
    return $r
}

# problems with the pulses of one run (list of messages); checks every period k in ks
#   exactly one pulse per output per period, peak >= 90 % VDD, quiet level <= 10 % VDD,
#   width in band {lo hi} (ns), outputs in the listed order with gaps >= min_gap (ns),
#   and, when latches are present, every latch holds the period's data at its end.
proc pg_problems {cell vals vdd ks band min_gap {suf ""} {lat 0}} {
    set errs {}
    set outs [pg_get $cell outs]
    foreach k $ks {
        set prev ""
        foreach o $outs {
            lassign [pg_pulse $vals $o $k $suf] w r f n2 pk lo
            set id "$o$suf period $k"
            if {$r eq "nan" || $r == -1 || $w eq "nan"} { lappend errs "$id: no pulse"; continue }
            if {$n2 ne "nan" && $n2 != -1} { lappend errs "$id: more than one pulse" }
            if {$pk < 0.9*$vdd} { lappend errs [format "%s: peak %.3f V below 90 %% of VDD" $id $pk] }
            if {$lo > 0.1*$vdd} { lappend errs [format "%s: %.3f V in the quiet window (above 10 %% of VDD)" $id $lo] }
            lassign $band blo bhi
            if {$w < $blo || $w > $bhi} { lappend errs [format "%s: width %.3f ns outside %.3f..%.3f" $id $w $blo $bhi] }
            if {$prev ne ""} {
                lassign $prev po pf
                set gap [expr {$r - $pf}]
                if {$gap < $min_gap} { lappend errs [format "%s: gap after %s %.3f ns below %.3f (order or overlap)" $id $po $gap $min_gap] }
            }
            set prev [list $o $f]
            if {$lat} {
                set want [expr {$k % 2}]
                for {set i 1} {$i <= [pg_get $cell nlat]} {incr i} {
                    set q [dict get $vals q_[string tolower $o]_${i}_$k]
                    set ok [expr {$want ? $q >= 0.9*$vdd : $q <= 0.1*$vdd}]
                    if {!$ok} { lappend errs [format "%s: load latch %d holds %.3f V, not %d" $id $i $q $want] }
                }
            }
        }
    }
    return $errs
}

# ---- the transient check named in a spec's pulse_check (function evidence for pulse outputs) ----
# pulse_check CELL CORNER NETLIST DIR -> list of problems (empty = pass). Nominal, equivalent
# capacitance load (pg_cfg ceq_ff), three CLK periods, every period checked.
proc pulse_check {cell corner netlist dir} {
    set spec [load_spec $cell]
    set pc [dict get $spec pulse_check]
    set band [dict get $pc width_band $corner]
    set gap [expr {[dict exists $pc min_gap $corner] ? [dict get $pc min_gap $corner] : -1e9}]
    set runs [pg_run $cell [dict create corner $corner netlist $netlist lat "" nper 3 samples 0 seed 1 name check_$corner] $dir]
    lassign [lindex $runs 0] tag seed vals
    return [pg_problems $cell $vals [corner $corner vdd] {1 2 3} $band $gap _c 0]
}

# ---- margin for the lab 4 grader: pulse width at ss (ns), equivalent-capacitance load ----
proc pgen_width_ss {cell pex dir} {
    set runs [pg_run $cell [dict create corner ss netlist $pex lat "" nper 2 samples 0 seed 1 name margin_ss] $dir]
    lassign [lindex $runs 0] tag seed vals
    lassign [pg_pulse $vals CKP 2 _c] w r f n2 pk
    if {$w eq "nan" || $r == -1} { error "no CKP pulse at ss" }
    if {$n2 ne "nan" && $n2 != -1} { error "more than one CKP pulse per CLK edge at ss" }
    if {$pk < 0.9*[corner ss vdd]} { error [format "CKP pulse peaks at %.3f V, below 90 %% of VDD" $pk] }
    return $w
}

# wait until fewer than jobs of the child processes pids are alive (jobs <= 0: no limit)
proc pg_throttle {pids jobs} {
    if {$jobs <= 0} return
    while 1 {
        set alive 0
        foreach p $pids { if {![catch {exec kill -0 $p}]} { incr alive } }
        if {$alive < $jobs} return
        after 2000
    }
}

# -doc: FILE with the generating command (repo-relative) and the tables in a text block
proc pg_doc {file script argv lines} {
    set f [open $file w]
    puts $f "Generated by `tclsh $script [join $argv]`\n"
    puts $f "```text\n[join $lines \n]\n```"
    close $f
}

proc pg_stats {xs} {
    set n [llength $xs]
    set s 0.0; foreach x $xs { set s [expr {$s+$x}] }
    set m [expr {$s/$n}]
    set v 0.0; foreach x $xs { set v [expr {$v+($x-$m)**2}] }
    set sd [expr {$n > 1 ? sqrt($v/($n-1)) : 0.0}]
    return [list [tcl::mathfunc::min {*}$xs] $m $sd [tcl::mathfunc::max {*}$xs]]
}

# ---- main: nominal tables at every corner and Monte Carlo ----
if {[info script] eq $argv0} {
    set cell inpulse__pgen_1
    array set opt [list -samples 200 -corners {tt ss ff sf fs} -seed 1 -jobs 0 -doc "" \
        -out [file join $::repo build $cell pulse] -mag [file join $::repo cells $cell $cell.mag]]
    array set opt $argv
    set out [file normalize $opt(-out)]
    file mkdir $out
    set pex [pg_extract [file normalize $opt(-mag)] [file join $out ext]]
    set lat [pg_extract [file join $::repo cells inpulse__ssaspl_1 inpulse__ssaspl_1.mag] [file join $out ext_ssaspl]]
    # one ngspice session per corner, run side by side
    set pids {}
    foreach c $opt(-corners) {
        set o [dict create corner $c netlist $pex lat $lat nper 2 samples $opt(-samples) seed $opt(-seed)]
        set f [open [file join $out $c.opts] w]; puts $f $o; close $f
    }
    # run the corners in parallel child tclsh processes (each is one ngspice session, in a run
    # folder of its own)
    foreach c $opt(-corners) {
        set script "source [list [file join $::pg_here pulse.tcl]]\nset f \[open [list [file join $out $c.opts]]\]\nset o \[read \$f\]\nclose \$f\npg_run $cell \$o [list [file join $out $c]]\n"
        set sf [file join $out $c.run.tcl]
        set f [open $sf w]; puts $f $script; close $f
        pg_throttle $pids $opt(-jobs)
        lappend pids [exec tclsh $sf >& [file join $out $c.run.log] &]
    }
    foreach p $pids { while {![catch {exec kill -0 $p}]} { after 2000 } }
    set lines {}
    lappend lines "# $cell pulse bench: extracted R+C netlists, CKP loaded by [pg_get $cell nlat] extracted SSASPL latches + [pg_get $cell wire_ff] fF wire"
    lappend lines "# (column 'Ceq' : the same cell loaded by [pg_get $cell ceq_ff] fF only). Width at 50 % VDD, ns; delay CLK 50 % -> CKP 50 %."
    lappend lines "# margin required: width >= $::pg_ratio x SSASPL minimum pulse width at the same corner"
    lappend lines [format "%-6s %8s %8s %8s %8s %8s %8s %7s %s" corner width Ceq delay peak/VDD ssaspl ratio latches problems]
    set mclines {}
    foreach c $opt(-corners) {
        set vdd [corner $c vdd]
        set mpw [dict get $::ssaspl_mpw $c]
        set band [list [expr {$::pg_ratio*$mpw}] 10.0]
        set log [file join $out $c $c.log]
        set runs {}
        # parse the session log written by the child
        set f [open $log r]; set text [read $f]; close $f
        foreach line [split $text \n] {
            if {[regexp {^(NOM|MC)(?:\s+([-+.0-9eE]+))?\s+(\S+=.*)$} $line -> tag seed rest]} {
                set vals [dict create]
                foreach kv $rest { lassign [split $kv =] k v; dict set vals $k [pg_num $v] }
                lappend runs [list $tag $seed $vals]
            }
        }
        if {![llength $runs]} { lappend lines "$c: no results (see $log)"; continue }
        lassign [lindex $runs 0] tag seed vals
        lassign [pg_pulse $vals CKP 2] w r f n2 pk
        lassign [pg_pulse $vals CKP 2 _c] wc
        set errs [pg_problems $cell $vals $vdd {1 2} $band -1e9 "" 1]
        set tclk [expr {[pg_tk [pg_get $cell period] 2] + 0.05}]
        lappend lines [format "%-6s %8.3f %8.3f %8.3f %8.2f %8.3f %8.2f %7s %s" $c $w $wc [expr {$r - $tclk}] [expr {$pk/$vdd}] $mpw [expr {$w/$mpw}] \
            [expr {[llength $errs] ? "FAIL" : "ok"}] [join [lrange $errs 0 2] {; }]]
        # Monte Carlo: every requested sample or none (a session cut short is an error, never a
        # smaller sample)
        if {$opt(-samples) > 0 && [llength $runs] - 1 != $opt(-samples)} {
            error "$c: [expr {[llength $runs] - 1}] of $opt(-samples) Monte Carlo samples in $log: the session did not finish"
        }
        set ws {}; set nbad 0; set firstbad ""
        foreach run [lrange $runs 1 end] {
            lassign $run tag seed vals
            lassign [pg_pulse $vals CKP 2 _c] w
            if {$w ne "nan"} { lappend ws $w }
            set errs [pg_problems $cell $vals $vdd {1 2} $band -1e9 _c 0]
            if {[llength $errs]} { incr nbad; if {$firstbad eq ""} { set firstbad "seed $seed: [lindex $errs 0]" } }
        }
        if {[llength $ws]} {
            lassign [pg_stats $ws] mn mean sd mx
            lappend mclines [format "%-6s %7d %8.3f %8.3f %8.4f %8.3f %8.3f %8.2f %6d %s" $c [llength $ws] $mn $mean $sd $mx $mpw [expr {$mn/$mpw}] $nbad $firstbad]
        }
    }
    if {[llength $mclines]} {
        lappend lines "" "# Monte Carlo mismatch (*_mm sections, Ceq load), seeds $opt(-seed).., width of the 2nd pulse (ns);"
        lappend lines "# 'fails' = samples with any problem (width below the margin, missing or extra pulse, low peak, noise in the quiet window)"
        lappend lines [format "%-6s %7s %8s %8s %8s %8s %8s %8s %6s" corner samples min mean sigma max ssaspl min/mpw fails]
        lappend lines {*}$mclines
    }
    set f [open [file join $out pulse.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
    if {$opt(-doc) ne ""} { pg_doc $opt(-doc) labs/04_pgen/pulse.tcl $argv $lines }
}
