# Setup and hold of inpulse__ppcff_1 (or another D/CLK/Q flop) on the extracted netlist, bisected
# inside ONE ngspice session per corner (.control loop). Four copies of the cell share CLK:
#   sr/sf: D rises/falls tsu before the CLK edge (setup), Q starts at the opposite value;
#   hr/hf: D rises/falls th after the CLK edge (hold), the value before it must be captured.
# Pass = Q on the right side of VDD/2 at (edge + 1.10 x reference clk-to-Q) and still at the end
# (clk-to-Q push-out <= 10 %). Reference clk-to-Q: D settled 1.2 ns before/after the edge.
# usage (repo root): tclsh labs/02_ppcff/setup_hold.tcl [CELL] [corners...]
# writes build/<cell>/setup_hold/<corner>.{spice,log} and build/<cell>/setup_hold/summary.txt
set repo [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $repo flow corners.tcl]

set cell [expr {[llength $argv] ? [lindex $argv 0] : "inpulse__ppcff_1"}]
set clist [lrange $argv 1 end]
if {![llength $clist]} { set clist {tt ss ff sf fs} }
set netlist [file join $repo build $cell $cell.pex.spice]
set dir [file join $repo build $cell setup_hold]
set iters 14
set slew 0.1e-9
set tedge 4e-9   ;# 50 % point of the tested CLK edge
set tend 6.8e-9

proc deck {corner} {
    global cell netlist slew tedge tend iters
    set vdd [corner $corner vdd]
    set s [expr {$slew}]
    set d "* setup/hold $cell $corner\n"
    append d ".lib \"[model_lib]\" [corner $corner section]\n"
    append d ".include \"$netlist\"\n.temp [corner $corner temp]\n"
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
    foreach m {sr sf hr hf} {
        set map [dict create VGND VGND VNB VGND VPWR VPWR VPB VPWR CLK CLK D d$m Q q$m]
        set conn {}
        foreach p $ports { lappend conn [dict get $map $p] }
        append d "X$m $conn $cell\nC$m q$m 0 5f\n"
    }
    # expected final Q per mode: sr 1, sf 0, hr 0, hf 1
    append d ".control\nset noaskquit\n"
    append d "tran 2p [expr {$tend*1e9}]n\n"
    foreach {m dir} {sr rise sf fall hr fall hf rise} {
        append d "meas tran r$m trig v(CLK) val=[expr {$vdd/2}] rise=2 targ v(q$m) val=[expr {$vdd/2}] $dir=1\n"
        append d "let ref$m = r$m\nset ref$m = \"\$&ref$m\"\n"
    }
    append d "echo REF \$ref_sr_dummy\n" 
    foreach m {sr sf hr hf} {
        append d "set lo$m = -0.8e-9\nset hi$m = 1.2e-9\n"
    }
    append d "let k = 0\nset kk = 0\nrepeat $iters\n"
    foreach m {sr sf hr hf} p {tsr tsf thr thf} {
        append d "  let mid$m = (\$lo$m + \$hi$m)/2\n  set mid$m = \"\$&mid$m\"\n  alterparam $p = \$mid$m\n"
    }
    append d "  reset\n  tran 2p [expr {$tend*1e9}]n\n"
    foreach {m e} {sr 1 sf 0 hr 0 hf 1} {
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
    foreach m {sr sf hr hf} {
        append d "echo RESULT $m ref \$ref$m bound \$hi$m\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

file mkdir $dir
prepare_run_dir $dir
set rows {}
foreach c $clist {
    set f [open [file join $dir $c.spice] w]; puts -nonewline $f [deck $c]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout 1200 ngspice -b $c.spice > $c.log 2>@1}
    cd $cwd
    set f [open [file join $dir $c.log] r]; set log [read $f]; close $f
    set r [dict create]
    foreach {- m ref b} [regexp -all -inline {RESULT (\w+) ref (\S+) bound (\S+)} $log] {
        dict set r $m [list $ref $b]
    }
    if {[dict size $r] != 4} { puts "$c: ngspice gave no results (see $dir/$c.log)"; continue }
    set line [format "%-3s" $c]
    foreach m {sr sf hr hf} {
        lassign [dict get $r $m] ref b
        append line [format "  %s ref %6.1f ps bound %7.1f ps" $m [expr {$ref*1e12}] [expr {$b*1e12}]]
    }
    lappend rows $line
    puts $line
}
set f [open [file join $dir summary.txt] w]; puts $f [join $rows \n]; close $f
