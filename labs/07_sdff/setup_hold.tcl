# Setup, hold and minimum clock widths of the mux-scan flops (inpulse__sdff_1, inpulse__sdff_2) on the
# extracted netlist with parasitics, bisected inside ONE ngspice session per corner (.control loop,
# alterparam + reset). One copy of the cell per mode, all bisected together:
#   s<P><r|f>  setup: pin P (D, I = SI, E = SE) switches tsu before the tested rising CLK edge so
#              that Q must change (Q starts at the opposite value, set by an earlier edge);
#   h<P><r|f>  hold: P switches th after the edge (negative: before it); Q must keep the value
#              selected at the edge, which differs from Q's start value;
#   wh, wl     minimum CLK high width (CLK falls wh after the tested edge) and low width (CLK falls
#              wl before it; D changed while CLK was still high), Q must change.
# r/f is the direction of P's own transition. D is selected with SE = 0, SI with SE = 1; the SE
# modes have D != SI. Pass = Q on the right side of VDD/2 at edge + 1.10 x its reference clk-to-Q
# (all times 1.2 ns away from the edge) and still at the end, i.e. clk-to-Q push-out <= 10 %.
# At tt and ss the bench also runs wh, wl and copies that give clk-to-Q at 2 fF and 20 fF (D settled
# 1.5 ns before the edge), for the delay-vs-load slope; the other corners run the 12 setup/hold modes.
# Slews 0.1 ns (0-100 %), Q load 5 fF, 12 bisection steps (0.5 ps).
# usage (repo root): tclsh labs/07_sdff/setup_hold.tcl [CELL] [corners...]
# writes build/<cell>/setup_hold/<corner>.{spice,log} and build/<cell>/setup_hold/summary.txt
# Sourced by labs/07_sdff/check.tcl, which measures the setup of D (modes sDr sDf) at ss only.
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. flow corners.tcl]

namespace eval sdsh {
    variable iters 12
    variable slew 0.1e-9
    variable tedge 4e-9     ;# 50 % point of the tested CLK edge
    variable tend 6.8e-9
    variable lo -0.8e-9     ;# bisection window (widths: 0 .. hi)
    variable hi 1.2e-9
    variable all {sDr sDf sIr sIf sEr sEf hDr hDf hIr hIf hEr hEf wh wl}
    # mode -> {D SI SE CLK expected-Q}; a wave is a start level followed by {time level} steps,
    # times are ngspice expressions in te (tested edge) and p (the bisected parameter)
    variable modes {
        sDr {{0 {te-p} 1} {0} {0} main 1}
        sDf {{1 {te-p} 0} {1} {0} main 0}
        sIr {{0} {0 {te-p} 1} {1} main 1}
        sIf {{1} {1 {te-p} 0} {1} main 0}
        sEr {{0} {1} {0 {te-p} 1} main 1}
        sEf {{0} {1} {1 {te-p} 0} main 0}
        hDr {{1 3n 0 {te+p} 1} {1} {0} main 0}
        hDf {{0 3n 1 {te+p} 0} {0} {0} main 1}
        hIr {{1} {1 3n 0 {te+p} 1} {1} main 0}
        hIf {{0} {0 3n 1 {te+p} 0} {1} main 1}
        hEr {{1 3n 0} {1} {0 {te+p} 1} main 0}
        hEf {{1} {1 3n 0} {1 {te+p} 0} main 0}
        wh  {{0 2.5n 1} {0} {0} {0 1n 1 2n 0 te 1 {te+p} 0} 1}
        wl  {{0 2.5n 1} {0} {0} {0 1n 1 {te-p} 0 te 1} 1}
    }
    # load copies (not bisected): name -> {D-wave load-fF}
    variable loads {l2r {{0 2.5n 1} 2} l2f {{1 2.5n 0} 2} l20r {{0 2.5n 1} 20} l20f {{1 2.5n 0} 20}}
}

# PWL of a wave {v0 t1 v1 t2 v2 ...} (levels 0/1), edges centred on the given times
proc sdsh_pwl {wave} {
    set pts [list 0 "{[lindex $wave 0]*vdd}"]
    foreach {t v} [lrange $wave 1 end] {
        set prev [lindex $pts end]
        lappend pts "{$t-sl/2}" $prev "{$t+sl/2}" "{$v*vdd}"
    }
    return "PWL([join $pts { }])"
}

proc sdsh_deck {cell netlist corner modes {withloads 1}} {
    set vdd [corner $corner vdd]
    set te $sdsh::tedge; set tend $sdsh::tend
    set d "* setup/hold/width $cell $corner\n"
    append d ".lib \"[model_lib]\" [corner $corner section]\n"
    append d ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n.option klu\n"
    append d ".param vdd=$vdd sl=$sdsh::slew te=$te\n"
    foreach m $modes { append d ".param p_$m=1.2e-9\n" }
    append d "VVPWR VPWR 0 {vdd}\nVVGND VGND 0 0\n"
    # main CLK: an edge at 1 ns sets the start value of Q, CLK falls at 2 ns, tested edge at te
    append d "VCLK clk 0 [sdsh_pwl {0 1n 1 2n 0 te 1}]\n"
    set ports [subckt_ports $netlist $cell]
    set inst {}
    foreach m $modes {
        lassign [dict get $sdsh::modes $m] wd wsi wse wclk
        foreach {pin wave} [list D $wd SI $wsi SE $wse] {
            append d "V${pin}_$m ${pin}_$m 0 [string map [list p p_$m] [sdsh_pwl $wave]]\n"
        }
        if {$wclk eq "main"} { set cn clk } else {
            set cn clk_$m
            append d "VCLK_$m $cn 0 [string map [list p p_$m] [sdsh_pwl $wclk]]\n"
        }
        lappend inst $m $cn 5
    }
    if {$withloads} {
        foreach {m spec} $sdsh::loads {
            lassign $spec wd cl
            append d "VD_$m D_$m 0 [sdsh_pwl $wd]\nVSI_$m SI_$m 0 0\nVSE_$m SE_$m 0 0\n"
            lappend inst $m clk $cl
        }
    }
    foreach {m cn cl} $inst {
        set map [dict create VGND VGND VNB VGND VPWR VPWR VPB VPWR CLK $cn D D_$m SI SI_$m SE SE_$m Q q_$m]
        set conn {}
        foreach p $ports { lappend conn [dict get $map $p] }
        append d "X$m $conn $cell\nC$m q_$m 0 ${cl}f\n"
    }
    set half [expr {$vdd/2}]
    append d ".control\nset noaskquit\ntran 10p [expr {$tend*1e9}]n\n"
    # reference clk-to-Q of every copy (Q switches once after the tested edge)
    foreach {m cn cl} $inst {
        if {[dict exists $sdsh::modes $m]} { set e [lindex [dict get $sdsh::modes $m] 4] } else {
            set e [expr {[string index $m end] eq "r"}]
        }
        set dir [expr {$e ? "rise" : "fall"}]
        append d "meas tran r_$m trig v($cn) val=$half rise=2 targ v(q_$m) val=$half $dir=1 td=[expr {$te - 0.5e-9}]\n"
        append d "let ref_$m = r_$m\nset ref_$m = \"\$&ref_$m\"\n"
    }
    foreach m $modes {
        set lo [expr {[string index $m 0] eq "w" ? 0 : $sdsh::lo}]
        append d "set lo_$m = $lo\nset hi_$m = $sdsh::hi\n"
    }
    append d "repeat $sdsh::iters\n"
    foreach m $modes {
        append d "  let mid_$m = (\$lo_$m + \$hi_$m)/2\n  set mid_$m = \"\$&mid_$m\"\n  alterparam p_$m = \$mid_$m\n"
    }
    append d "  reset\n  tran 10p [expr {$tend*1e9}]n\n"
    foreach m $modes {
        set e [lindex [dict get $sdsh::modes $m] 4]
        set op [expr {$e ? ">" : "<"}]
        append d "  let tq_$m = $te + 1.1*\$ref_$m\n  set tq_$m = \"\$&tq_$m\"\n"
        append d "  meas tran a_$m find v(q_$m) at=\$tq_$m\n  meas tran b_$m find v(q_$m) at=[expr {$tend-0.05e-9}]\n"
        append d "  if (a_$m $op $half) & (b_$m $op $half)\n    set hi_$m = \$mid_$m\n  else\n    set lo_$m = \$mid_$m\n  end\n"
    }
    append d "end\n"
    foreach m $modes { append d "echo RESULT $m ref \$ref_$m bound \$hi_$m\n" }
    if {$withloads} {
        foreach {m spec} $sdsh::loads { append d "echo LOAD $m \$ref_$m\n" }
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# one corner in ONE ngspice session; returns {results loads}: results mode -> {ref bound},
# loads name -> clk-to-Q (s). Errors when a mode gave no result or its bound is pinned at a limit.
proc sdsh_measure {cell netlist corner dir {modes ""} {withloads 1}} {
    if {$modes eq ""} { set modes $sdsh::all }
    set dir [file normalize $dir]
    prepare_run_dir $dir
    set f [open [file join $dir $corner.spice] w]; puts -nonewline $f [sdsh_deck $cell $netlist $corner $modes $withloads]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b $corner.spice > $corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir $corner.log] r]; set log [read $f]; close $f
    set r [dict create]
    foreach {- m ref b} [regexp -all -inline {RESULT (\w+) ref ?(\S*) bound (\S+)} $log] { dict set r $m [list $ref $b] }
    set l [dict create]
    foreach {- m v} [regexp -all -inline {LOAD (\w+) ?(\S*)} $log] { dict set l $m $v }
    foreach m $modes {
        if {![dict exists $r $m]} { error "$corner $m: ngspice gave no result (see $dir/$corner.log)" }
        lassign [dict get $r $m] ref b
        if {![string is double -strict $ref] || $ref <= 0} { error "$corner $m: Q never switched (no reference clk-to-Q)" }
        if {![string is double -strict $b] || $b >= $sdsh::hi * 0.999} { error "$corner $m: not met even with 1.2 ns" }
        set lo [expr {[string index $m 0] eq "w" ? 0 : $sdsh::lo}]
        if {$b <= $lo + 0.002e-9} { error "$corner $m: bound pinned at the window edge [expr {$lo*1e9}] ns" }
    }
    return [list $r $l]
}

# setup of D to the rising CLK edge at one corner (larger of the two D edges), ns: the lab 7 margin
proc sdsh_setup_d {cell netlist corner dir} {
    lassign [sdsh_measure $cell $netlist $corner $dir {sDr sDf} 0] r
    return [expr {max([lindex [dict get $r sDr] 1], [lindex [dict get $r sDf] 1]) * 1e9}]
}

if {[info script] eq $argv0} {
    set repo [file normalize [file join [file dirname [info script]] .. ..]]
    set cell [expr {[llength $argv] ? [lindex $argv 0] : "inpulse__sdff_1"}]
    set clist [lrange $argv 1 end]
    if {![llength $clist]} { set clist {tt ss ff sf fs} }
    set netlist [file join $repo build $cell $cell.pex.spice]
    set dir [file join $repo build $cell setup_hold]
    set rows {}
    foreach c $clist {
        # clock widths and the load copies at tt and ss only; setup and hold at every corner
        set full [expr {$c in {tt ss}}]
        set modes [expr {$full ? $sdsh::all : [lrange $sdsh::all 0 11]}]
        if {[catch {sdsh_measure $cell $netlist $c $dir $modes $full} res]} { puts "$c: $res"; lappend rows "$c: $res"; continue }
        lassign $res r l
        set line "$c"
        foreach m $modes {
            lassign [dict get $r $m] ref b
            append line [format " %s %.1f/%.1f" $m [expr {$ref*1e12}] [expr {$b*1e12}]]
        }
        if {$full} { foreach {m -} $sdsh::loads { append line [format " %s %.1f" $m [expr {[dict get $l $m]*1e12}]] } }
        lappend rows $line
        puts $line
    }
    set f [open [file join $dir summary.txt] w]; puts $f [join $rows \n]; close $f
}
