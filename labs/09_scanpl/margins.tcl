# Lab 9 margins for the scan pulsed latch (inpulse__sspl_1), on the Magic-extracted netlist with
# parasitic R and C. ONE ngspice session per corner (the model library loads once; every loop
# runs inside .control):
#   1. minimum pulse width, by bisection, writing 1 and writing 0, through the D path (SE = 0)
#      and through the SI path (SE = 1);
#   2. setup and hold of D, SI and SE relative to the falling CKP edge (the end of the pulse), by
#      bisection, for both directions of each input; the pulse has the spec's width for the corner.
#
# Waveforms: 50 ps linear ramps; widths and times are measured at 50 % of VDD. A 1 ns preset pulse
# (0.2..1.2 ns) writes the old value; inputs that are not under test switch at 1.5 ns; the test
# pulse starts at 3.5 ns; every run ends at 7.5 ns; outputs carry 5 fF.
# Criteria:
#   write / setup good: at 7.5 ns (at least 2.5 ns after the falling edge), Q and QB lie within
#     10 % of their rails at the written value;
#   hold good: the value written by the pulse is kept, and after the falling edge neither output
#     moves by more than 10 % of VDD beyond what it does when the input does not change back
#     (reference run in the same session).
# Setup is the time by which the input edge precedes the falling CKP edge; hold the time by which
# it follows it (negative: the input may change before the pulse ends).
#
# usage: tclsh labs/09_scanpl/margins.tcl ?-netlist PEX? ?-out DIR? ?-corners {tt ss ff sf fs}?
#        ?-what {mpw timing}? ?-doc FILE?
#        tclsh labs/09_scanpl/margins.tcl -collect {DIR ...} -doc FILE   (report from per-corner runs)
# defaults: build/inpulse__sspl_1/inpulse__sspl_1.pex.spice, build/inpulse__sspl_1/margins, all
# five corners, both measurements. Writes OUT/margins.txt (one line per result) and prints it;
# -doc also writes FILE: the command line and the same results as markdown tables.
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow corners.tcl]
source [file join $here .. .. flow spec.tcl]

set cell inpulse__sspl_1
# pulse width (ns) of the setup/hold runs: the pulse the library's own generator gives the latch,
# inpulse__pgen_1's Monte Carlo minimum at each corner rounded down to 10 ps (docs/pgen_pulse.md).
# (The function test's narrower widths in cells/inpulse__sspl_1/spec.tcl are a stress test of
# the write; a setup measured with a pulse just above the minimum width is not the one the cell
# sees in a block: at ss a 0.5 ns pulse needed 1.9 ns of setup for D rising.)
set ::sh_pw {tt 0.50 ss 1.06 ff 0.29 sf 0.55 fs 0.47}

proc deck_head {corner netlist} {
    global cell
    set vdd [corner $corner vdd]
    set x "* $cell margins, corner $corner\n.lib \"[model_lib]\" [corner $corner section]\n"
    append x ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n.option scale=1\n"
    # input levels before t1 (a), between t1 and t2 (b), after t2 (c); times in ns
    append x ".param pw=0.5 t1=1.5 t2=100\n"
    foreach p {d s e} { append x ".param ${p}a=0 ${p}b=0 ${p}c=0\n" }
    append x "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    # preset pulse 0.2..1.2 ns; test pulse from 3.5 ns, width pw at 50 %
    append x "VCKP CKP 0 PWL(0 0 0.2n 0 0.25n $vdd 1.2n $vdd 1.25n 0 3.5n 0 3.55n $vdd {3.5n+pw*1n} $vdd {3.55n+pw*1n} 0)\n"
    foreach {src p} {D d SI s SE e} {
        append x "V$src $src 0 PWL(0 {${p}a*$vdd} {t1*1n} {${p}a*$vdd} {t1*1n+50p} {${p}b*$vdd}"
        append x " {t2*1n} {${p}b*$vdd} {t2*1n+50p} {${p}c*$vdd})\n"
    }
    append x "CQ Q 0 5f\nCQB QB 0 5f\n"
    append x "Xdut [subckt_ports $netlist $cell] $cell\n"
    append x ".control\nset noaskquit\n"
    return $x
}

# set the input levels: vals is a dict {d {a b c} s {a b c} e {a b c}}
proc levels {vals} {
    set x ""
    dict for {p abc} $vals {
        foreach k {a b c} v $abc { append x "alterparam $p$k=$v\n" }
    }
    return $x
}

# ngspice condition: Q/QB within 10 % of the rails at value want (vectors q, qb)
proc good_cond {q qb vdd want} {
    set lo [expr {0.1*$vdd}]; set hi [expr {0.9*$vdd}]
    if {$want} { return "($q > $hi) & ($qb < $lo)" }
    return "($q < $lo) & ($qb > $hi)"
}

# one run and the final levels at 7.5 ns
proc run_final {} {
    return " reset\n tran 10p 7.5n\n meas tran qe find v(q) at=7.49n\n meas tran qbe find v(qb) at=7.49n\n"
}

# bisection helper: body sets the trial from `mid`, runs, and sets `ok`; the result is `hi`
proc bisect {tag lo hi n body} {
    set x "let lo = $lo\nlet hi = $hi\nlet n = 0\n"
    append x "while n < $n\n let mid = (lo + hi) / 2\n$body"
    append x " if ok > 0\n  let hi = mid\n else\n  let lo = mid\n end\n destroy all\n let n = n + 1\nend\n"
    append x "echo RES $tag \$&hi\n"
    return $x
}

# the four input scenarios for a written value b: {name levels-of-old levels-of-new}
#   D path (SE=0), SI path (SE=1); the input not selected keeps the old value
proc path_levels {path a b} {
    switch $path {
        d  { return [list d [list $a $b] s [list $a $a] e [list 0 0]] }
        si { return [list d [list $a $a] s [list $a $b] e [list 1 1]] }
    }
}

# minimum pulse width of one path and written value b (data set at 1.5 ns, before the pulse)
proc mpw_block {vdd path b} {
    set a [expr {1-$b}]
    set lv [path_levels $path $a $b]
    set vals {}
    dict for {p ab} $lv { lassign $ab x y; dict set vals $p [list $x $y $y] }
    set x "alterparam t1=1.5\nalterparam t2=100\n[levels $vals]"
    set body " alterparam pw = \$&mid\n[run_final]"
    append body " let ok = 0\n if [good_cond qe qbe $vdd $b]\n  let ok = 1\n end\n"
    append x [bisect mpw_${path}_w$b 0.02 1.5 10 $body]
    return $x
}

# setup/hold scenarios: {tag written-value levels} with levels {p {old new}}; an SE edge switches
# between D and SI, which hold different values
proc sh_cases {} {
    set c {}
    foreach b {1 0} {
        set a [expr {1-$b}]
        set r [expr {$b ? "r" : "f"}]
        lappend c [list D$r $b [path_levels d $a $b]]
        lappend c [list SI$r $b [path_levels si $a $b]]
    }
    # SE rises: D=0 -> SI=1 selected (writes 1); SE falls: SI=1 -> D=0 selected (writes 0)
    lappend c [list SEr 1 [list d {0 0} s {1 1} e {0 1}]]
    lappend c [list SEf 0 [list d {0 0} s {1 1} e {1 0}]]
    return $c
}

# setup search range (ns): from -0.5 to the latest input edge that still follows the preset pulse
# (ends at 1.25 ns) by 0.1 ns; hold search range: from -pw (the input changes back as the pulse
# starts) to 1.0
proc setup_range {pw} { return [list -0.5 [expr {3.5 + $pw - 1.35}]] }
proc hold_range {pw} { return [list [expr {-$pw}] 1.0] }

proc timing_block {vdd pw} {
    set x "alterparam pw=$pw\n"
    set tf [expr {3.5 + $pw}]
    foreach cs [sh_cases] {
        lassign $cs tag b lv
        # setup: old value until t1 = falling edge - tsu, then the new value
        set vals {}
        dict for {p ab} $lv { lassign $ab o v; dict set vals $p [list $o $v $v] }
        append x "alterparam t2=100\n[levels $vals]"
        set body " let t1v = $tf - mid\n alterparam t1 = \$&t1v\n[run_final]"
        append body " let ok = 0\n if [good_cond qe qbe $vdd $b]\n  let ok = 1\n end\n"
        append x [bisect setup_$tag {*}[setup_range $pw] 9 $body]
        # hold: old value, the new value from 1.5 ns (before the pulse), back to the old value at
        # t2 = falling edge + th. Reference first: the input never changes back.
        set vals {}
        dict for {p ab} $lv { lassign $ab o v; dict set vals $p [list $o $v $o] }
        append x "alterparam t1=1.5\nalterparam t2=100\n[levels $vals]"
        append x [run_final]
        append x "meas tran qmx max v(q) from=[format %.4g $tf]n to=7.5n\nmeas tran qmn min v(q) from=[format %.4g $tf]n to=7.5n\n"
        append x "meas tran qbmx max v(qb) from=[format %.4g $tf]n to=7.5n\nmeas tran qbmn min v(qb) from=[format %.4g $tf]n to=7.5n\n"
        # reference extremes kept as shell variables (they survive `destroy all`)
        if {$b} {
            append x "set rq = \$&qmn\nset rqb = \$&qbmx\n"
        } else {
            append x "set rq = \$&qmx\nset rqb = \$&qbmn\n"
        }
        append x "let refok = 0\nif [good_cond qe qbe $vdd $b]\n let refok = 1\nend\necho REF hold_$tag \$&refok\ndestroy all\n"
        set body " let t2v = $tf + mid\n alterparam t2 = \$&t2v\n[run_final]"
        append body " meas tran qmx max v(q) from=[format %.4g $tf]n to=7.5n\n meas tran qmn min v(q) from=[format %.4g $tf]n to=7.5n\n"
        append body " meas tran qbmx max v(qb) from=[format %.4g $tf]n to=7.5n\n meas tran qbmn min v(qb) from=[format %.4g $tf]n to=7.5n\n"
        set m [expr {0.1*$vdd}]
        if {$b} {
            set mv "(qmn > \$rq - $m) & (qbmx < \$rqb + $m)"
        } else {
            set mv "(qmx < \$rq + $m) & (qbmn > \$rqb - $m)"
        }
        append body " let ok = 0\n if ([good_cond qe qbe $vdd $b]) & $mv\n  let ok = 1\n end\n"
        append x [bisect hold_$tag {*}[hold_range $pw] 9 $body]
    }
    return $x
}

# one session for one corner; what: list of mpw / timing. Returns result lines.
proc run_corner {corner netlist dir what} {
    set vdd [corner $corner vdd]
    set x [deck_head $corner $netlist]
    if {"mpw" in $what} {
        foreach path {d si} { foreach b {1 0} { append x [mpw_block $vdd $path $b] } }
    }
    if {"timing" in $what} { append x [timing_block $vdd [dict get $::sh_pw $corner]] }
    append x "quit\n.endc\n.end\n"
    set deck [file join $dir margins_$corner.spice]
    set f [open $deck w]; puts -nonewline $f $x; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b [file tail $deck] > margins_$corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir margins_$corner.log] r]; set text [read $f]; close $f
    set res {}
    foreach {- tag v} [regexp -all -inline -line {^RES (\S+) (\S+)} $text] { dict set res $tag $v }
    foreach {- tag v} [regexp -all -inline -line {^REF (\S+) (\S+)} $text] {
        if {$v != 1} { error "$corner: reference run of $tag did not write the value" }
    }
    if {[dict size $res] == 0} { error "no result for $corner (see $dir/margins_$corner.log)" }
    set lines {}
    if {"mpw" in $what} {
        foreach path {d si} {
            set w1 [dict get $res mpw_${path}_w1]; set w0 [dict get $res mpw_${path}_w0]
            lappend lines [format "mpw %s %s write1 %.3f write0 %.3f ns" $corner $path $w1 $w0]
        }
    }
    if {"timing" in $what} {
        foreach cs [sh_cases] {
            set tag [lindex $cs 0]
            set su [dict get $res setup_$tag]; set ho [dict get $res hold_$tag]
            # a result at the end of a search range means the condition was never met inside it
            # (hold at the lower end: the input may change back as soon as the pulse starts)
            set pw [dict get $::sh_pw $corner]
            lassign [setup_range $pw] - shi
            lassign [hold_range $pw] hlo hhi
            lappend lines [format "setup %s %s %.3f ns%s" $corner $tag $su [expr {$su >= $shi - 0.01 ? " (search limit)" : ""}]]
            lappend lines [format "hold %s %s %.3f ns%s" $corner $tag $ho [expr {$ho >= $hhi - 0.01 || $ho <= $hlo + 0.01 ? " (search limit)" : ""}]]
        }
    }
    return $lines
}

# limits of the searches: a result at the top means the condition was never met
proc check_limits {lines} {
    foreach l $lines {
        if {[regexp {^mpw \S+ \S+ write1 (\S+) write0 (\S+)} $l -> a b] && max($a,$b) >= 1.49} {
            error "the latch does not flip with pulses up to 1.5 ns ($l)"
        }
    }
}

proc md_v {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "-"} }
# -doc: markdown tables of the result lines (values as printed in margins.txt)
proc margins_doc {file argv lines} {
    set names {tt "tt 25C 1.80V" ss "ss 100C 1.60V" ff "ff -40C 1.95V" sf "sf 25C 1.80V" fs "fs 25C 1.80V"}
    set r [dict create]
    foreach l $lines {
        if {[regexp {^mpw (\S+) (\S+) write1 (\S+) write0 (\S+)} $l -> c p a b]} {
            dict set r $c mpw_$p "$a / $b"
        } elseif {[regexp {^(setup|hold) (\S+) (\S+) (\S+) ns(.*)$} $l -> k c tag v lim]} {
            dict set r $c ${k}_$tag "$v[expr {$lim ne "" ? " (limit)" : ""}]"
        }
    }
    set x "Generated by `tclsh labs/09_scanpl/margins.tcl [join $argv]`\n"
    set t1 ""; set t2 ""
    foreach {c n} $names {
        if {![dict exists $r $c]} continue
        set d [dict get $r $c]
        if {[dict exists $d mpw_d]} { append t1 "| $n | [md_v $d mpw_d] | [md_v $d mpw_si] |\n" }
        if {[dict exists $d setup_Dr]} {
            set row "| $n |"
            foreach k {setup hold} { foreach p {D SI SE} { append row " [md_v $d ${k}_${p}r] / [md_v $d ${k}_${p}f] |" } }
            append t2 "$row\n"
        }
    }
    if {$t1 ne ""} {
        append x "\n## Minimum pulse width (ns, 50 % VDD), write 1 / write 0\n\n"
        append x "| corner | D path (SE = 0) | SI path (SE = 1) |\n|---|---|---|\n$t1"
    }
    if {$t2 ne ""} {
        append x "\n## Setup and hold to the falling CKP edge (ns), input rising / falling\n\n"
        append x "Pulse width of these runs per corner (ns): [join [dict values $::sh_pw] { / }] (tt ss ff sf fs).\n"
        append x "SE r: SE rises with D = 0, SI = 1 (writes 1); SE f: SE falls (writes 0). Negative hold: the input may change before the pulse ends.\n\n"
        append x "| corner | setup D r/f | setup SI r/f | setup SE r/f | hold D r/f | hold SI r/f | hold SE r/f |\n|---|---|---|---|---|---|---|\n$t2"
    }
    set f [open $file w]; puts -nonewline $f $x; close $f
}

if {[info script] eq $argv0} {
    array set opt [list -doc "" -netlist [file join build $cell $cell.pex.spice] \
        -out [file join build $cell margins] -corners {tt ss ff sf fs} -what {mpw timing}]
    array set opt $argv
    if {[info exists opt(-collect)]} {
        # -collect {DIR ...} -doc FILE: the report from corners run side by side, each by its own
        # `-corners C -out DIR` process (no simulation here)
        set all {}
        foreach d $opt(-collect) {
            set f [open [file join $d margins.txt] r]; lappend all {*}[split [string trim [read $f]] \n]; close $f
        }
        margins_doc $opt(-doc) $argv $all
        exit 0
    }
    set dir [file normalize $opt(-out)]
    prepare_run_dir $dir
    set all {}
    foreach c $opt(-corners) {
        foreach l [run_corner $c $opt(-netlist) $dir $opt(-what)] {
            puts $l; flush stdout
            lappend all $l
        }
    }
    set f [open [file join $dir margins.txt] w]
    puts $f [join $all \n]
    close $f
    if {$opt(-doc) ne ""} { margins_doc $opt(-doc) $argv $all }
}
