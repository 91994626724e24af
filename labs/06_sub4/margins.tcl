# Lab 6 margin: the minimum gap between consecutive phase pulses (CKT -> CK4 -> CK3 -> CK2 -> CK1)
# for which the 4-bit sub shift register still shifts, at ss, by bisection in ONE ngspice session
# on the extracted netlist (model library libs.tech/ngspice/sky130.lib.spice, flow/corners.tcl).
# The gap is measured from the 50 % fall of one pulse to the 50 % rise of the next; a negative gap
# is an overlap. Pulses 0.5 ns wide (50 % points), 50 ps ramps, 5 fF on every output.
# Sequence: five shifts with a wide gap (1.0 ns) load Q1 Q2 Q3 Q4 T = 1 0 1 0 1; then two shifts
# with the gap under test, IN = 0 and then IN = 1, after which every latch must have flipped
# (0 1 0 1 0, then 1 0 1 0 1), each output within 10 % of its rail at 9 ns into the 10 ns shift.
# usage: tclsh labs/06_sub4/margins.tcl [NETLIST] [CORNER]
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. flow corners.tcl]

proc gap_deck {cell netlist corner {pw 0.5}} {
    set vdd [corner $corner vdd]
    set ports [subckt_ports $netlist $cell]
    set slew 0.05
    set d "* minimum phase gap $cell $corner\n.lib \"[model_lib]\" [corner $corner section]\n"
    append d ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n.option scale=1\n"
    append d ".param gap=0.5n\n"
    append d "VVPWR VPWR 0 $vdd\nVVGND VGND 0 0\n"
    # shift k starts at k*per; wide shifts 0..4, test shifts 5 and 6 (times in ns)
    set per 10.0
    set phases {CKT CK4 CK3 CK2 CK1}
    foreach p $phases { set pts($p) "0 0" }
    set inbits {1 0 1 0 1 0 1}
    set inpts "0 0"; set inbpts "0 $vdd"
    for {set k 0} {$k < 7} {incr k} {
        set t0 [expr {$k*$per + 0.5}]
        set g [expr {$k < 5 ? "1.0n" : "gap"}]
        set j 0
        foreach p $phases {
            # rise starts so that the 50 % points are spaced by pw + gap
            set a "$t0*1n+$j*($pw*1n+$g)"
            append pts($p) " {$a} 0 {$a+${slew}n} $vdd {$a+${pw}n} $vdd {$a+${pw}n+${slew}n} 0"
            incr j
        }
        # IN changes right after the CKT pulse of its shift (as a previous block's T would)
        set tc [expr {$t0 + $pw + 0.2}]
        set b [lindex $inbits $k]
        set pb [expr {$k ? [lindex $inbits $k-1] : 0}]
        append inpts " ${tc}n [expr {$pb*$vdd}] [expr {$tc+$slew}]n [expr {$b*$vdd}]"
        append inbpts " ${tc}n [expr {(1-$pb)*$vdd}] [expr {$tc+$slew}]n [expr {(1-$b)*$vdd}]"
    }
    foreach p $phases { append d "V$p $p 0 PWL($pts($p))\n" }
    append d "VIN IN 0 PWL($inpts)\nVINB INB 0 PWL($inbpts)\n"
    set outs {Q1 Q2 Q3 Q4 T TB}
    foreach o $outs { append d "C$o $o 0 5f\n" }
    append d "Xdut $ports $cell\n"
    # expected after test shift 5 (IN 0) and 6 (IN 1)
    set exp5 {Q1 0 Q2 1 Q3 0 Q4 1 T 0 TB 1}
    set exp6 {Q1 1 Q2 0 Q3 1 Q4 0 T 1 TB 0}
    set tstop [expr {7*$per}]
    append d ".control\nset noaskquit\n"
    append d "let lo = -0.6e-9\nlet hi = 1.0e-9\nlet n = 0\nlet vdd = $vdd\n"
    # the upper bound must shift correctly, else no result
    append d "let first = 1\n"
    append d "while n < 7\n if first > 0.5\n  let mid = hi\n else\n  let mid = (lo + hi) / 2\n end\n"
    append d " alterparam gap = \$&mid\n reset\n tran 20p ${tstop}n\n let bad = 0\n"
    foreach {k exp} [list 5 $exp5 6 $exp6] {
        # sample at the end of shift k (the phases of a shift end by 7.0 ns; the sample is at 9.0 ns)
        set ts [expr {($k+1)*$per - 1.0}]
        foreach {o e} $exp {
            append d " meas tran v_$o find v($o) at=${ts}n\n"
            if {$e} { append d " if v_$o < 0.9*vdd\n  let bad = bad + 1\n end\n" } else { append d " if v_$o > 0.1*vdd\n  let bad = bad + 1\n end\n" }
        }
    }
    append d " if first > 0.5\n  let first = 0\n  if bad > 0.5\n   echo GAPFAIL_UPPER\n   let n = 100\n  end\n"
    append d " else\n  if bad < 0.5\n   let hi = mid\n  else\n   let lo = mid\n  end\n  let n = n + 1\n end\n"
    append d " destroy all\nend\necho MINGAP \$&hi \$&lo\nquit\n.endc\n.end\n"
    return $d
}

# minimum gap (ns) at the given corner; errors if even the upper bound does not shift
proc measure_min_gap {cell netlist corner dir} {
    set dir [file normalize $dir]
    prepare_run_dir $dir
    set deck [file join $dir gap_$corner.spice]
    set f [open $deck w]; puts -nonewline $f [gap_deck $cell $netlist $corner]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b [file tail $deck] > gap_$corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir gap_$corner.log] r]; set text [read $f]; close $f
    if {[regexp {GAPFAIL_UPPER} $text]} { error "the block does not shift even with 1.0 ns between the phase pulses" }
    if {![regexp {MINGAP (\S+) (\S+)} $text -> hi lo]} { error "gap bisection gave no result (see $dir/gap_$corner.log)" }
    return [expr {$hi*1e9}]
}

if {[info script] eq $argv0} {
    set repo [file normalize [file join [file dirname [info script]] .. ..]]
    set netlist [lindex $argv 0]
    if {$netlist eq ""} { set netlist [file join $repo build inpulse__sub4_1 inpulse__sub4_1.pex.spice] }
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "ss"}]
    puts [format "min phase gap inpulse__sub4_1 %s: %.3f ns" $corner \
              [measure_min_gap inpulse__sub4_1 $netlist $corner [file join $repo build inpulse__sub4_1 margin]]]
}
