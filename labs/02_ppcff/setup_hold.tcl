# Setup and hold of inpulse__ppcff_1 (or another D/CLK/Q flop) on the extracted netlist, bisected
# inside ONE ngspice session per corner (.control loop). Four copies of the cell share CLK:
#   sr/sf: D rises/falls tsu before the CLK edge (setup), Q starts at the opposite value;
#   hr/hf: D rises/falls th after the CLK edge (hold), the value before it must be captured.
# Pass = Q on the right side of VDD/2 at (edge + 1.10 x reference clk-to-Q) and still at the end
# (clk-to-Q push-out <= 10 %). Reference clk-to-Q: D settled 1.2 ns before/after the edge.
# usage (repo root): tclsh labs/02_ppcff/setup_hold.tcl [CELL] [corners...]
# writes build/<cell>/setup_hold/<corner>.{spice,log} and build/<cell>/setup_hold/summary.txt
# Sourced by labs/02_ppcff/check.tcl, which calls sh_measure for the setup modes at ss only.
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. flow corners.tcl]

namespace eval sh {
    variable iters 14
    variable slew 0.1e-9
    variable tedge 4e-9   ;# 50 % point of the tested CLK edge
    variable tend 6.8e-9
    variable lo -0.8e-9   ;# bisection window of tsu / th
    variable hi 1.2e-9
}

# the ngspice deck: one copy of the cell per mode (sr sf hr hf), bisected together
proc sh_deck {cell netlist corner {modes {sr sf hr hf}}} {
    set iters $sh::iters; set slew $sh::slew; set tedge $sh::tedge; set tend $sh::tend
    set vdd [corner $corner vdd]
    set s [expr {$slew}]
    set d "* setup/hold $cell $corner\n"
    append d ".lib \"[model_lib]\" [corner $corner section]\n"
    append d ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n"
    append d ".param vdd=$vdd sl=$s te=$tedge tsr=1.2e-9 tsf=1.2e-9 thr=1.2e-9 thf=1.2e-9\n"
    append d "VVPWR VPWR 0 {vdd}\nVVGND VGND 0 0\n"
    # CLK: edge at 1 ns sets the initial Q, falls at 2 ns, tested rising edge at te
    append d "VCLK CLK 0 PWL(0 0 {1n-sl/2} 0 {1n+sl/2} {vdd} {2n-sl/2} {vdd} {2n+sl/2} 0 {te-sl/2} 0 {te+sl/2} {vdd})\n"
    # setup: D opposite until te-tsu, then the new value
    append d "VDsr dsr 0 PWL(0 0 {te-tsr-sl/2} 0 {te-tsr+sl/2} {vdd})\n"
    append d "VDsf dsf 0 PWL(0 {vdd} {te-tsf-sl/2} {vdd} {te-tsf+sl/2} 0)\n"
    # hold: D opposite at the first edge, the captured value from 3 ns, flips th after te
    append d "VDhr dhr 0 PWL(0 {vdd} {3n-sl/2} {vdd} {3n+sl/2} 0 {te+thr-sl/2} 0 {te+thr+sl/2} {vdd})\n"
    append d "VDhf dhf 0 PWL(0 0 {3n-sl/2} 0 {3n+sl/2} {vdd} {te+thf-sl/2} {vdd} {te+thf+sl/2} 0)\n"
    set ports [subckt_ports $netlist $cell]
    foreach m $modes {
        set map [dict create VGND VGND VNB VGND VPWR VPWR VPB VPWR CLK CLK D d$m Q q$m]
        set conn {}
        foreach p $ports { lappend conn [dict get $map $p] }
        append d "X$m $conn $cell\nC$m q$m 0 5f\n"
    }
    # expected final Q per mode: sr 1, sf 0, hr 0, hf 1
    append d ".control\nset noaskquit\n"
    append d "tran 2p [expr {$tend*1e9}]n\n"
    set edir {sr rise sf fall hr fall hf rise}
    set expect {sr 1 sf 0 hr 0 hf 1}
    set pname {sr tsr sf tsf hr thr hf thf}
    foreach m $modes {
        set dir [dict get $edir $m]
        # targ after the previous CLK fall: Q may settle from its start-up state before the tested edge
        append d "meas tran r$m trig v(CLK) val=[expr {$vdd/2}] rise=2 targ v(q$m) val=[expr {$vdd/2}] $dir=1 td=[expr {$tedge - 0.5e-9}]\n"
        append d "let ref$m = r$m\nset ref$m = \"\$&ref$m\"\n"
    }
    foreach m $modes {
        append d "set lo$m = $sh::lo\nset hi$m = $sh::hi\n"
    }
    append d "repeat $iters\n"
    foreach m $modes {
        set p [dict get $pname $m]
        append d "  let mid$m = (\$lo$m + \$hi$m)/2\n  set mid$m = \"\$&mid$m\"\n  alterparam $p = \$mid$m\n"
    }
    append d "  reset\n  tran 2p [expr {$tend*1e9}]n\n"
    foreach m $modes {
        set e [dict get $expect $m]
        append d "  let tq$m = $tedge + 1.1*\$ref$m\n  set tq$m = \"\$&tq$m\"\n"
        append d "  meas tran a$m find v(q$m) at=\$tq$m\n  meas tran b$m find v(q$m) at=[expr {$tend-0.05e-9}]\n"
        if {$e} {
            append d "  if (a$m > [expr {$vdd/2}]) & (b$m > [expr {$vdd/2}])\n"
        } else {
            append d "  if (a$m < [expr {$vdd/2}]) & (b$m < [expr {$vdd/2}])\n"
        }
        append d "    set hi$m = \$mid$m\n  else\n    set lo$m = \$mid$m\n  end\n"
    }
    append d "end\n"
    foreach m $modes {
        append d "echo RESULT $m ref \$ref$m bound \$hi$m\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# run one corner in ONE ngspice session; returns a dict mode -> {ref_clk_to_q bound} in seconds.
# Errors when a mode gave no result, no reference clk-to-Q, or a bound pinned at the window edge.
proc sh_measure {cell netlist corner dir {modes {sr sf hr hf}}} {
    set dir [file normalize $dir]
    prepare_run_dir $dir
    set f [open [file join $dir $corner.spice] w]; puts -nonewline $f [sh_deck $cell $netlist $corner $modes]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b $corner.spice > $corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir $corner.log] r]; set log [read $f]; close $f
    set r [dict create]
    foreach {- m ref b} [regexp -all -inline {RESULT (\w+) ref ?(\S*) bound (\S+)} $log] {
        dict set r $m [list $ref $b]
    }
    foreach m $modes {
        if {![dict exists $r $m]} { error "$corner $m: ngspice gave no result (see $dir/$corner.log)" }
        lassign [dict get $r $m] ref b
        if {![string is double -strict $ref] || $ref <= 0} { error "$corner $m: Q never switched (no reference clk-to-Q)" }
        if {![string is double -strict $b] || $b >= $sh::hi * 0.999} { error "$corner $m: D is not captured even with 1.2 ns" }
        if {$b <= $sh::lo * 0.999} { error "$corner $m: bound pinned at the window edge [expr {$sh::lo*1e9}] ns" }
    }
    return $r
}

if {[info script] eq $argv0} {
    set repo [file normalize [file join [file dirname [info script]] .. ..]]
    set cell [expr {[llength $argv] ? [lindex $argv 0] : "inpulse__ppcff_1"}]
    set clist [lrange $argv 1 end]
    if {![llength $clist]} { set clist {tt ss ff sf fs} }
    set netlist [file join $repo build $cell $cell.pex.spice]
    set dir [file join $repo build $cell setup_hold]
    set rows {}
    foreach c $clist {
        if {[catch {sh_measure $cell $netlist $c $dir} r]} { puts "$c: $r"; continue }
        set line [format "%-3s" $c]
        foreach m {sr sf hr hf} {
            lassign [dict get $r $m] ref b
            append line [format "  %s ref %6.1f ps bound %7.1f ps" $m [expr {$ref*1e12}] [expr {$b*1e12}]]
        }
        lappend rows $line
        puts $line
    }
    set f [open [file join $dir summary.txt] w]; puts $f [join $rows \n]; close $f
}
