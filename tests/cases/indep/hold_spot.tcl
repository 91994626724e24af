# An independent spot check of a hold entry off the table's index points (written apart from
# flow/char): the hold for a rising data edge at ss_100C_1v60, clock and data slew 0.12 ns (20-80 %,
# a 0.2 ns linear ramp), 1 fF on every output, swept in 10 ps steps around the Liberty's value.
# Prints per offset h (data 50 % minus the capturing clock edge's 50 %) the extremes of the outputs
# after that edge, and where the kept value stops meeting the Liberty header's criterion (every
# output within 10 % of VDD of its level; a pulsed latch: within 10 % beyond the dip a data edge
# 2 ns after the pulse causes) and the 50 % one (the stored bit).
# usage: tclsh tests/cases/indep/hold_spot.tcl ppcff_1|sspl_1 <extracted netlist>
lassign $argv which pex
set vdd 1.6
set lib [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
switch $which {
    ppcff_1 {
        # rising-edge flop: a clock edge writes 0, the test edge's 50 % at 6.1 ns
        set inst "xdut 0 vpwr vpwr 0 clk d q inpulse__ppcff_1\ncq q 0 1f"
        set clk "vclk clk 0 pwl(0 0 2n 0 2.2n $vdd 4n $vdd 4.2n 0 6n 0 6.2n $vdd 12n $vdd)"
        set tref 6.1e-9; set from -0.30; set to 0.0
        set outs {q 0}
    }
    sspl_1 {
        # pulsed latch, 0.6 ns pulses (the ss characterization's): a pulse writes 0, the test
        # pulse's falling 50 % at 8.7 ns; SE = SI = 0
        set inst "xdut 0 vpwr vpwr 0 d 0 0 ckp q qb inpulse__sspl_1\ncq q 0 1f\ncqb qb 0 1f"
        set clk "vckp ckp 0 pwl(0 0 2n 0 2.2n $vdd 2.6n $vdd 2.8n 0 8n 0 8.2n $vdd 8.6n $vdd 8.8n 0 20n 0)"
        set tref 8.7e-9; set from -1.70; set to -1.20
        set outs {q 0 qb 1}
    }
    default { puts stderr "usage: tclsh tests/cases/indep/hold_spot.tcl ppcff_1|sspl_1 <netlist>"; exit 2 }
}
set dir [file join build indep $which]
file mkdir $dir
set f [open [file join $dir .spiceinit] w]; puts $f "set num_threads=1\nset ngbehavior=hsa"; close $f
set hs [list 2.0]
for {set k 0} {$from + 0.01*$k <= $to + 1e-9} {incr k} { lappend hs [format %.2f [expr {$from + 0.01*$k}]] }
set meas ""
foreach {o lvl} $outs {
    append meas "meas tran ${o}_x [expr {$lvl ? "min" : "max"}] v($o) from=[expr {$tref - 1e-9}] to=[expr {$tref + 5e-9}]\n"
}
set t "* hold spot check $which ss_100C_1v60\n.lib \"$lib\" ss\n.include \"[file normalize $pex]\"\n.temp 100\n"
append t "$inst\nvdd vpwr 0 $vdd\n$clk\nvd d 0 pwl(0 0 1 0)\n.control\n"
foreach h $hs {
    set t0 [expr {$tref + $h*1e-9 - 0.1e-9}]
    append t "alter @vd\[pwl\] = \[ 0 0 $t0 0 [expr {$t0 + 0.2e-9}] $vdd 30e-9 $vdd \]\ntran 5p [expr {$tref + 5e-9}]\n$meas"
    append t "echo H $h [join [lmap {o l} $outs {string cat "\$&${o}_x"}] " "]\ndestroy all\n"
}
append t "quit\n.endc\n.end\n"
set f [open [file join $dir hold.sp] w]; puts $f $t; close $f
set old [pwd]; cd $dir
catch {exec ngspice -b hold.sp > hold.log 2>@1}
cd $old
set f [open [file join $dir hold.log] r]; set log [read $f]; close $f
set rows [regexp -all -inline -line {^H (\S+) (.*)$} $log]
if {![llength $rows]} { puts "hold_spot $which: ngspice gave no result, see $dir/hold.log"; exit 1 }
# the dip of each output from its level, and with the data edge 2 ns after the test edge
proc dip {lvl v vdd} { expr {$lvl ? $vdd - $v : $v} }
set late [lindex $rows 2]
set levels [lmap {o l} $outs {set l}]
set crit10 ""; set crit50 ""
foreach {- h vals} [lrange $rows 3 end] {
    set ok10 1; set ok50 1
    foreach lvl $levels v $vals vl $late {
        set allow [expr {0.1*$vdd + ($which eq "sspl_1" ? [dip $lvl $vl $vdd] : 0)}]
        if {[dip $lvl $v $vdd] > $allow} { set ok10 0 }
        if {[dip $lvl $v $vdd] > 0.5*$vdd} { set ok50 0 }
    }
    puts "h [format %6.2f $h] ns: $vals [expr {$ok10 ? "kept" : "not kept (10 %)"}][expr {$ok50 ? "" : ", wrong bit (50 %)"}]"
    if {$ok10 && $crit10 eq ""} { set crit10 $h }
    if {$ok50 && $crit50 eq ""} { set crit50 $h }
}
puts "hold_spot $which: earliest kept offset [expr {$crit10 eq "" ? "none in range" : "$crit10 ns"}] (10 % criterion), [expr {$crit50 eq "" ? "none in range" : "$crit50 ns"}] (50 %)"
