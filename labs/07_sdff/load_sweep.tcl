# Clock-to-Q against output load for a mux-scan flop (drive 1 vs drive 2), extracted netlist with
# parasitics, ONE ngspice session: one copy of the cell per load and Q direction, all sharing CLK.
# D changes 1.5 ns before the tested rising CLK edge (SE = 0, SI = 0); slews 0.1 ns; 50 % points.
# usage (repo root): tclsh labs/07_sdff/load_sweep.tcl [CELL] [corner] ; loads 2 20 50 100 160 fF
# prints "<cell> <corner> load <fF> rise <ps> fall <ps>" per load, then the slopes (ps/fF) between
# consecutive loads; writes build/<cell>/load_sweep/<corner>.{spice,log}
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. flow corners.tcl]

proc sweep_deck {cell netlist corner loads} {
    set vdd [corner $corner vdd]
    set d "* clk-to-Q vs load $cell $corner\n.lib \"[model_lib]\" [corner $corner section]\n"
    append d ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n.option klu\n"
    append d "VVPWR VPWR 0 $vdd\nVVGND VGND 0 0\n"
    append d "VCLK clk 0 PWL(0 0 0.95n 0 1.05n $vdd 1.95n $vdd 2.05n 0 3.95n 0 4.05n $vdd)\n"
    append d "VDR dr 0 PWL(0 0 2.45n 0 2.55n $vdd)\nVDF df 0 PWL(0 $vdd 2.45n $vdd 2.55n 0)\n"
    set ports [subckt_ports $netlist $cell]
    foreach cl $loads {
        foreach e {r f} {
            set map [dict create VGND VGND VNB VGND VPWR VPWR VPB VPWR CLK clk D d$e SI VGND SE VGND Q q$e$cl]
            set conn {}
            foreach p $ports { lappend conn [dict get $map $p] }
            append d "X$e$cl $conn $cell\nC$e$cl q$e$cl 0 ${cl}f\n"
        }
    }
    set h [expr {$vdd/2}]
    append d ".control\nset noaskquit\ntran 10p 7n\n"
    foreach cl $loads {
        append d "meas tran r$cl trig v(clk) val=$h rise=2 targ v(qr$cl) val=$h rise=1 td=3.5n\n"
        append d "meas tran f$cl trig v(clk) val=$h rise=2 targ v(qf$cl) val=$h fall=1 td=3.5n\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

if {[info script] eq $argv0} {
    set repo [file normalize [file join [file dirname [info script]] .. ..]]
    set cell [expr {[llength $argv] > 0 ? [lindex $argv 0] : "inpulse__sdff_1"}]
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
    set loads {2 20 50 100 160}
    set netlist [file join $repo build $cell $cell.pex.spice]
    set dir [file join $repo build $cell load_sweep]
    prepare_run_dir $dir
    set f [open [file join $dir $corner.spice] w]; puts -nonewline $f [sweep_deck $cell $netlist $corner $loads]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b $corner.spice > $corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir $corner.log] r]; set log [read $f]; close $f
    set prev {}
    foreach cl $loads {
        if {![regexp "\\mr$cl\\s*=\\s*(\\S+)" $log -> r] || ![regexp "\\mf$cl\\s*=\\s*(\\S+)" $log -> fa]} {
            puts "$cell $corner load $cl: no measurement (see $dir/$corner.log)"; exit 1
        }
        puts [format "%s %s load %3d fF rise %6.1f ps fall %6.1f ps" $cell $corner $cl [expr {$r*1e12}] [expr {$fa*1e12}]]
        if {$prev ne ""} {
            lassign $prev c0 r0 f0
            puts [format "%s %s slope %d-%d fF rise %.2f ps/fF fall %.2f ps/fF" $cell $corner $c0 $cl \
                      [expr {($r-$r0)*1e12/($cl-$c0)}] [expr {($fa-$f0)*1e12/($cl-$c0)}]]
        }
        set prev [list $cl $r $fa]
    }
}
