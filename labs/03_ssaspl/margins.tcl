# Lab 3 margins for the SSASPL pulsed latch (inpulse__ssaspl_1), on the Magic-extracted netlist
# with parasitics. ONE ngspice session per corner (the model library loads once; the loops run
# inside .control):
#   1. minimum pulse width (tt ss ff sf fs), by bisection, for both write directions;
#   2. Monte Carlo mismatch flip test (ss and sf): N seeded samples (`setseed k; reset; run`),
#      each writing 1 and then 0 with a pulse of a given width; a sample fails when the latch
#      does not flip to the written value, or loses its state while CKP is low and D/DB toggle.
# The ss and sf sessions load the kit's *_mm section; for the nominal bisection they set
# mc_mm_switch=0 (the _mm sections differ from the plain ones only in that switch).
#
# Pulse: 50 ps linear ramps; the width is measured at 50 % of VDD. Criterion for a good write:
# 3.5 ns after the pulse, Q and QB lie within 10 % of their rails.
#
# usage: tclsh labs/03_ssaspl/margins.tcl ?-netlist PEX? ?-out DIR? ?-samples N? ?-corners {tt ss ...}?
#        ?-mc {ss sf}? ?-seed S? ?-pw NS?
# defaults: build/inpulse__ssaspl_1/inpulse__ssaspl_1.pex.spice, build/inpulse__ssaspl_1/margins,
#           500 samples, pulse 0.4 ns for the Monte Carlo (the lab's nominal pulse), and also the
#           corner's own nominal minimum width plus 20 %.
# writes OUT/margins.txt (one line per result) and prints it.
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow corners.tcl]
source [file join $here .. .. flow spec.tcl]

set cell inpulse__ssaspl_1
if {[info script] eq $argv0} {
array set opt [list -netlist [file join build $cell $cell.pex.spice] -out [file join build $cell margins] \
    -samples 500 -corners {tt ss ff sf fs} -mc {ss sf} -seed 1 -pw 0.4]
array set opt $argv
}

proc deck_head {corner netlist mm} {
    global cell
    set vdd [corner $corner vdd]
    set sec [corner $corner section]
    if {$mm} { append sec _mm }
    set x "* $cell margins, corner $corner\n.lib \"[model_lib]\" $sec\n"
    append x ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n.option scale=1\n"
    append x ".param pw=0.4 dinit=0\n"
    append x "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    # 1 ns: long preset pulse with D=dinit; D/DB flip at 4 ns (CKP low);
    # 5 ns: test pulse (pw at 50 %); D/DB flip back at 8.5 ns; 9.5 ns: second test pulse
    set p1 "5n 0 5.05n $vdd {5n+pw*1n} $vdd {5.05n+pw*1n} 0"
    set p2 "9.5n 0 9.55n $vdd {9.5n+pw*1n} $vdd {9.55n+pw*1n} 0"
    append x "VCKP CKP 0 PWL(0 0 1n 0 1.05n $vdd 2n $vdd 2.05n 0 $p1 $p2)\n"
    append x "VD D 0 PWL(0 {dinit*$vdd} 4n {dinit*$vdd} 4.05n {(1-dinit)*$vdd} 8.5n {(1-dinit)*$vdd} 8.55n {dinit*$vdd})\n"
    append x "VDB DB 0 PWL(0 {(1-dinit)*$vdd} 4n {(1-dinit)*$vdd} 4.05n {dinit*$vdd} 8.5n {dinit*$vdd} 8.55n {(1-dinit)*$vdd})\n"
    append x "CQ Q 0 5f\nCQB QB 0 5f\n"
    append x "Xdut [subckt_ports $netlist $cell] $cell\n"
    append x ".control\nset noaskquit\n"
    return $x
}

# ngspice condition: written value reached (within 10 % of the rails) for the state wanted
proc good_cond {q qb vdd want} {
    set lo [expr {0.1*$vdd}]; set hi [expr {0.9*$vdd}]
    if {$want} { return "($q > $hi) & ($qb < $lo)" }
    return "($q < $lo) & ($qb > $hi)"
}

# bisection of the first test pulse (5 ns), both directions; sets vector mpw_<d>
proc mpw_block {vdd} {
    set x ""
    foreach d {0 1} {
        set want [expr {1-$d}]
        append x "alterparam dinit=$d\nlet lo = 0.02\nlet hi = 1.2\nlet n = 0\n"
        append x "while n < 11\n let mid = (lo + hi) / 2\n alterparam pw = \$&mid\n reset\n"
        append x " tran 5p 8.5n\n meas tran qa find v(q) at=8.45n\n meas tran qba find v(qb) at=8.45n\n"
        append x " if [good_cond qa qba $vdd $want]\n  let hi = mid\n else\n  let lo = mid\n end\n"
        append x " destroy all\n let n = n + 1\nend\nlet mpw_$d = hi\necho MPW_$d \$&hi\n"
    }
    append x "alterparam pw = 0.4\n"
    return $x
}

# Monte Carlo flip test at pulse width pwvec (an ngspice expression), N samples from seed s0
proc mc_block {vdd pwexpr tag n s0} {
    set x "let pwmc = $pwexpr\nalterparam pw = \$&pwmc\nalterparam dinit = 0\n"
    append x "let fails = 0\nlet fw1 = 0\nlet fw0 = 0\nlet fhold = 0\nlet k = 0\n"
    append x "while k < $n\n let sd = $s0 + k\n setseed \$&sd\n reset\n tran 5p 13.5n\n"
    # hold check: before the first test pulse (D/DB already flipped at 4 ns) the preset 0 must remain
    append x " meas tran qh find v(q) at=4.95n\n meas tran qbh find v(qb) at=4.95n\n"
    append x " meas tran q1 find v(q) at=8.45n\n meas tran qb1 find v(qb) at=8.45n\n"
    append x " meas tran q0 find v(q) at=13.45n\n meas tran qb0 find v(qb) at=13.45n\n"
    append x " let bad = 0\n"
    append x " if not ([good_cond qh qbh $vdd 0])\n  let fhold = fhold + 1\n  let bad = 1\n end\n"
    append x " if not ([good_cond q1 qb1 $vdd 1])\n  let fw1 = fw1 + 1\n  let bad = 1\n end\n"
    append x " if not ([good_cond q0 qb0 $vdd 0])\n  let fw0 = fw0 + 1\n  let bad = 1\n end\n"
    append x " if bad > 0\n  let fails = fails + 1\n  echo MCFAIL_$tag seed \$&sd\n end\n"
    append x " destroy all\n let k = k + 1\nend\n"
    append x "echo MC_$tag pw \$&pwmc samples $n fails \$&fails write1 \$&fw1 write0 \$&fw0 hold \$&fhold\n"
    return $x
}

proc run_corner {corner netlist dir mm samples seed pw} {
    set vdd [corner $corner vdd]
    set x [deck_head $corner $netlist $mm]
    if {$mm} { append x "alterparam mc_mm_switch = 0\nreset\n" }
    append x [mpw_block $vdd]
    if {$mm} {
        append x "alterparam mc_mm_switch = 1\n"
        append x [mc_block $vdd $pw nom $samples $seed]
        append x [mc_block $vdd "1.2 * max(mpw_0, mpw_1)" mpw120 $samples $seed]
    }
    append x "quit\n.endc\n.end\n"
    set deck [file join $dir margins_$corner.spice]
    set f [open $deck w]; puts -nonewline $f $x; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b [file tail $deck] > margins_$corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir margins_$corner.log] r]; set text [read $f]; close $f
    set res {}
    if {![regexp {MPW_0 (\S+)} $text -> m0] || ![regexp {MPW_1 (\S+)} $text -> m1]} {
        error "no bisection result for $corner (see $dir/margins_$corner.log)"
    }
    lappend res [format "mpw %s write1 %.3f write0 %.3f ns" $corner $m0 $m1]
    foreach line [split $text \n] {
        if {[regexp {^MC_(\S+) (.*)$} $line -> tag rest]} { lappend res "mc $corner $tag $rest" }
    }
    return $res
}

if {[info script] eq $argv0} {
set dir [file normalize $opt(-out)]
prepare_run_dir $dir
set mm_corners $opt(-mc)
set lines {}
foreach c $opt(-corners) {
    set mm [expr {$c in $mm_corners}]
    foreach l [run_corner $c $opt(-netlist) $dir $mm $opt(-samples) $opt(-seed) $opt(-pw)] {
        puts $l; flush stdout
        lappend lines $l
    }
}
set f [open [file join $dir margins.txt] w]
puts $f [join $lines \n]
close $f
}
