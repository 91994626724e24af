# Setup time of D to the closing (falling) edge of a latch enable, by bisection in ONE ngspice
# session on the extracted netlist. Criterion: after the enable closes, Q holds the new D value
# (within 10 % of the rail 2 ns later). Both D edges are measured; the larger setup is returned.
# 10 bisection steps over -0.3 .. 2.5 ns: 2.7 ps resolution, far below any pass band.
source [file join [file dirname [file normalize [info script]]] guard.tcl]
source [file join [file dirname [info script]] corners.tcl]

proc setup_deck {cell netlist corner d g q {load_ff 5}} {
    set vdd [corner $corner vdd]
    set ports [subckt_ports $netlist $cell]
    set x "* setup bisection $cell $corner\n.lib \"[model_lib]\" [corner $corner section]\n"
    append x ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n"
    append x ".param tsu=1n dinit=0\n"
    append x "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    # enable high 1n..4n; D starts at dinit and flips at 4n - tsu
    append x "V$g $g 0 PWL(0 0 1n 0 1.05n $vdd 4n $vdd 4.05n 0)\n"
    append x "V$d $d 0 PWL(0 {dinit*$vdd} {4n-tsu} {dinit*$vdd} {4.05n-tsu} {(1-dinit)*$vdd})\n"
    append x "C$q $q 0 ${load_ff}f\nXdut $ports $cell\n"
    append x ".control\nset noaskquit\n"
    foreach dinit {0 1} {
        append x "alterparam dinit=$dinit\nlet lo = -0.3e-9\nlet hi = 2.5e-9\nlet n = 0\n"
        append x "while n < 10\n let mid = (lo + hi) / 2\n alterparam tsu = \$&mid\n reset\n"
        append x " tran 5p 6.5n\n meas tran qend find v($q) at=6.2n\n"
        set good [expr {$dinit ? "qend < [expr {0.1*$vdd}]" : "qend > [expr {0.9*$vdd}]"}]
        append x " if $good\n  let hi = mid\n else\n  let lo = mid\n end\n destroy all\n let n = n + 1\nend\n"
        append x "echo SETUP_$dinit \$&hi\n"
    }
    append x "quit\n.endc\n.end\n"
    return $x
}

proc measure_setup {cell netlist corner dir {d D} {g GATE} {q Q}} {
    set dir [file normalize $dir]
    prepare_run_dir $dir
    set deck [file join $dir setup_$corner.spice]
    set f [open $deck w]; puts -nonewline $f [setup_deck $cell $netlist $corner $d $g $q]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b [file tail $deck] > setup_$corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir setup_$corner.log] r]; set text [read $f]; close $f
    if {![regexp {SETUP_0 (\S+)} $text -> s0] || ![regexp {SETUP_1 (\S+)} $text -> s1]} {
        error "setup bisection gave no result (see $dir/setup_$corner.log)"
    }
    # a result pinned at the search limit means the latch never captured
    if {$s0 >= 2.49e-9 || $s1 >= 2.49e-9} { error "D is never captured within 2.5 ns of the closing edge" }
    return [expr {max($s0,$s1)*1e9}]
}

if {[info script] eq $argv0} {
    lassign $argv cell corner
    puts [format "setup %s %s: %.3f ns" $cell $corner [measure_setup $cell build/$cell/$cell.pex.spice $corner build/$cell/margin]]
}
