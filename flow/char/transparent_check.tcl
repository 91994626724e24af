# Transparent arcs of a pulsed latch, checked against OpenSTA: a data edge that arrives while the
# pulse is high passes to the output, and OpenSTA (reading the cell's Liberty) must put the
# output's arrival within 10 % of what ngspice gives on the extracted netlist. The bench is
# written here, apart from flow/char's deck writer: one pulse writes the old value, a second
# pulse opens the latch, and the data edge arrives a quarter of the pulse after it opens; the
# data-to-output delays (output arrival less the data's) must agree within 10 %.
#
# usage: tclsh flow/char/transparent_check.tcl <cell> <corner> <liberty> <extracted.pex.spice>
# cell spec (cells/<cell>/spec.tcl) `transparent_check` {clock CKP data D data_bar DB tie {}
# output Q outputs {Q QB} [pulse {tt ns ss ns}]}; every case prints a line, the last line is
# "transparent ok|FAIL ...".
set here [file dirname [file normalize [info script]]]
source [file join $here charlib.tcl]

set ::load_pf 0.003
set ::slew_ns 0.05

proc bench_settings {cell} {
    set spec [read_spec $cell]
    if {![dict exists $spec transparent_check]} { error "$cell has no transparent_check in its spec" }
    return [dict get $spec transparent_check]
}

# ngspice: the output's 50 % crossing (ns after the clock's rising 50 %) for a data edge to dv,
# pulse width pw (ns, 50 %-50 %), data 50 % at frac*pw after the clock's 50 %
proc simulated_arrival {cell corner pex tc pw frac dv dir} {
    lassign [dict get $::char_corners $corner] sec temp vdd
    set ports [subckt_ports $pex $cell]
    set tr [expr {$::slew_ns/0.6}]
    set T 3.0
    set ck [dict get $tc clock]
    set d [dict get $tc data]
    set v0 [expr {1-$dv}]
    set t "* transparent arc bench: $cell $corner\n.lib \"[model_lib]\" $sec\n.include \"$pex\"\n.temp $temp\n"
    append t "xdut [lmap p $ports {expr {$p in {VPWR VPB} ? "vpwr" : ($p in {VGND VNB} ? "0" : [string tolower $p])}}] $cell\n"
    append t "vdd vpwr 0 $vdd\n"
    set pulse "0 0"
    foreach t50 [list 1.0 $T] {
        set a [expr {$t50 - $tr/2}]; set b [expr {$t50 + $pw - $tr/2}]
        append pulse " ${a}n 0 [expr {$a+$tr}]n $vdd ${b}n $vdd [expr {$b+$tr}]n 0"
    }
    append t "v_ck [string tolower $ck] 0 pwl($pulse)\n"
    set te [expr {$T + $frac*$pw - $tr/2}]
    append t "v_d [string tolower $d] 0 pwl(0 [expr {$v0*$vdd}] ${te}n [expr {$v0*$vdd}] [expr {$te+$tr}]n [expr {$dv*$vdd}])\n"
    foreach b [dict get $tc data_bar] {
        append t "v_[string tolower $b] [string tolower $b] 0 pwl(0 [expr {$dv*$vdd}] ${te}n [expr {$dv*$vdd}] [expr {$te+$tr}]n [expr {$v0*$vdd}])\n"
    }
    dict for {p v} [dict get $tc tie] { append t "v_[string tolower $p] [string tolower $p] 0 [expr {$v*$vdd}]\n" }
    foreach p $ports {
        if {$p in [dict get $tc outputs]} { append t "c_[string tolower $p] [string tolower $p] 0 ${::load_pf}p\n" }
    }
    set o [string tolower [dict get $tc output]]
    append t ".control\nset noaskquit\ntran 5p [expr {$T + 3}]n\n"
    append t "meas tran tq when v($o)=[expr {$vdd/2}] $dir=1 td=${T}n\necho ARRIVAL \$&tq\nquit\n.endc\n.end\n"
    set dir [file join $::repo_dir build transparent $cell $corner]
    file mkdir $dir
    set f [open [file join $dir $dv.sp] w]; puts $f $t; close $f
    write_spiceinit [spinit_file] $dir
    set here [pwd]; cd $dir
    catch {exec ngspice -b $dv.sp > $dv.log 2>@1}
    cd $here
    set f [open [file join $dir $dv.log] r]; set log [read $f]; close $f
    if {![regexp {ARRIVAL (\S+)} $log -> tq] || ![string is double -strict $tq]} { error "no output crossing in [file join $dir $dv.log]" }
    return [expr {$tq*1e9 - $T}]
}

# OpenSTA: the output's arrival (ns after the clock's rising edge) for the same event
proc sta_arrival {cell libpath tc pw frac dir} {
    set dirp [file join $::repo_dir build transparent $cell sta]
    file mkdir $dirp
    set spec [read_spec $cell]
    set ins [dict get $spec inputs]
    set outs [dict get $tc outputs]
    set v "module top ([join [concat $ins $outs] {, }]);\n  input [join $ins {, }];\n  output [join $outs {, }];\n"
    append v "  $cell u0 ([join [lmap p [concat $ins $outs] {format .%s(%s) $p $p}] {, }]);\nendmodule\n"
    set f [open [file join $dirp top.v] w]; puts $f $v; close $f
    set ck [dict get $tc clock]
    set data [concat [dict get $tc data] [dict get $tc data_bar]]
    set o [dict get $tc output]
    set s "read_liberty [file normalize $libpath]\nread_verilog [file join $dirp top.v]\nlink_design top\n"
    append s "create_clock -name ck -period 20 -waveform {0 $pw} \[get_ports $ck\]\n"
    append s "set_input_delay -clock ck [expr {$frac*$pw}] \[get_ports {$data}\]\n"
    foreach p [dict keys [dict get $tc tie]] { append s "set_case_analysis [dict get $tc tie $p] \[get_ports $p\]\n" }
    append s "set_input_transition $::slew_ns \[all_inputs\]\nset_load $::load_pf \[get_ports {$outs}\]\n"
    append s "set_output_delay -clock ck 0 \[get_ports {$outs}\]\n"
    append s "report_checks -${dir}_to \[get_ports $o\] -path_delay max -digits 4\n"
    set f [open [file join $dirp sta_$dir.tcl] w]; puts $f $s; close $f
    set out [exec sta -no_splash -exit [file join $dirp sta_$dir.tcl] 2>@1]
    if {![regexp {(\S+)\s+data arrival time} $out -> arr]} { error "OpenSTA gave no arrival:\n$out" }
    # the path runs through a data pin (from the input port, or from the latch with the time the
    # data borrowed), not from the clock pin
    set through 0
    foreach p $data { if {[regexp "\[v^\] (u0/)?$p \\(" $out]} { set through 1 } }
    if {!$through} { error "OpenSTA's path does not run through a data pin ([join $data /]):\n$out" }
    return $arr
}

proc run_check {cell corner libpath pex} {
    set tc [bench_settings $cell]
    set spec [read_spec $cell]
    # the pulse: the spec's (wide enough that data arriving a quarter into it meets the cell's
    # setup before its end: the characterization's pulses leave no such room at ss, where
    # ssaspl_1's rising setup is 0.49 of its 0.5 ns), else the characterization's
    set pw [dict get [char_settings $spec $corner] pw]
    if {[dict exists $tc pulse]} { set pw [dict get [dict get $tc pulse] [lindex [split $corner _] 0]] }
    set frac 0.25
    set bad 0
    foreach dv {1 0} {
        set pol [expr {[dict exists $tc polarity] ? [dict get $tc polarity] : 1}]
        set dir [expr {($dv == $pol) ? "rise" : "fall"}]
        set sim [simulated_arrival $cell $corner $pex $tc $pw $frac $dv $dir]
        if {[catch {sta_arrival $cell $libpath $tc $pw $frac $dir} sta]} {
            incr bad
            puts "[dict get $tc data] -> [dict get $tc output] $dir: ngspice [format %.4f $sim] ns; FAIL [lindex [split $sta \n] 0]"
            continue
        }
        # compared: the delay from the data edge (both arrivals less the data's arrival)
        set ta [expr {$frac*$pw}]
        set err [expr {($sta - $sim)/($sim - $ta)}]
        set ok [expr {abs($err) <= 0.10}]
        if {!$ok} { incr bad }
        puts "[dict get $tc data] -> [dict get $tc output] $dir, data at [format %.3f $ta] ns into a $pw ns pulse: output at ngspice [format %.4f $sim] ns, OpenSTA [format %.4f $sta] ns after the clock (data-to-output [format %+.1f [expr {100*$err}]] %) [expr {$ok ? "ok" : "FAIL"}]"
    }
    puts "transparent [expr {$bad ? "FAIL" : "ok"}] $cell $corner: OpenSTA's output arrival within 10 % of ngspice for a data edge during the pulse"
    return $bad
}

if {[info script] eq $argv0} {
    lassign $argv cell corner libpath pex
    exit [expr {[run_check $cell $corner $libpath [file normalize $pex]] > 0}]
}
