# Function test: the extracted netlist with parasitics, simulated in ngspice, must give the same
# outputs as the Verilog model (Icarus) on the spec's vectors.
# usage: tclsh flow/func.tcl CELL CORNER [NETLIST] ; writes build/<cell>/func_<corner>.rpt
# exit 0 only when every output of every step agrees (and stated swings are met).
source [file join [file dirname [file normalize [info script]]] guard.tcl]
if {![info exists ::repo]} { set ::repo [file dirname [file dirname [file normalize [info script]]]] }
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] spec.tcl]

# full input state at every step (a step lists only what changes)
proc expand_steps {spec} {
    set state [dict create]
    foreach i [dict get $spec inputs] { dict set state $i 0 }
    set steps {}
    foreach v [dict get $spec vectors] {
        set state [dict merge $state $v]
        lappend steps $state
    }
    return $steps
}

# --- Verilog side -----------------------------------------------------------
proc verilog_tb {spec steps} {
    set cell [dict get $spec cell]
    set ins [dict get $spec inputs]; set outs [dict get $spec outputs]
    set pulsed [spec_get $spec pulse_inputs {}]
    set t "`timescale 1ns/1ps\nmodule tb;\n"
    foreach i $ins { append t "  reg $i = 0;\n" }
    foreach o $outs { append t "  wire $o;\n" }
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    append t "  $cell dut([join $conn {, }]);\n  initial begin\n"
    foreach s $steps {
        foreach i $ins {
            if {$i ni $pulsed} { append t "    $i = 1'b[dict get $s $i];\n" }
        }
        append t "    #2.5;\n"
        foreach i $pulsed {
            if {[dict get $s $i]} { append t "    $i = 1'b1; #2.5; $i = 1'b0;\n" } else { append t "    #2.5;\n" }
        }
        append t "    #5;\n    \$display(\"STEP"
        foreach o $outs { append t " %b" }
        append t "\", [join $outs {, }]);\n"
    }
    append t "    \$finish;\n  end\nendmodule\n"
    return $t
}

proc verilog_expected {spec steps dir} {
    set cell [dict get $spec cell]
    set tb [file join $dir tb_func.v]
    set f [open $tb w]; puts -nonewline $f [verilog_tb $spec $steps]; close $f
    set vfile [file join [spec_dir $spec] $cell.v]
    exec timeout $::hang_guard iverilog -o [file join $dir tb_func.vvp] $tb $vfile
    set out [exec timeout $::hang_guard vvp -n [file join $dir tb_func.vvp]]
    set rows {}
    foreach line [split $out \n] {
        if {[regexp {^STEP (.*)$} $line -> vals]} { lappend rows $vals }
    }
    return $rows
}

# --- SPICE side -------------------------------------------------------------
proc pwl_for {name steps period vdd slew pulsed pw} {
    set pts [list 0 [expr {[dict get [lindex $steps 0] $name] && !$pulsed ? $vdd : 0}]]
    set k 0
    set prev [lindex $pts 1]
    foreach s $steps {
        set t0 [expr {$k * $period}]
        set v [dict get $s $name]
        if {$pulsed} {
            if {$v} {
                set a [expr {$t0 + $period/4.0}]
                lappend pts $a 0 [expr {$a+$slew}] $vdd [expr {$a+$pw}] $vdd [expr {$a+$pw+$slew}] 0
            }
        } else {
            set lvl [expr {$v ? $vdd : 0}]
            if {$lvl != $prev} { lappend pts $t0 $prev [expr {$t0+$slew}] $lvl; set prev $lvl }
        }
        incr k
    }
    set txt {}
    foreach {t v} $pts { append txt " [format %.6gn $t] [format %.4g $v]" }
    return "V$name $name 0 PWL($txt)"
}

proc spice_deck {spec steps corner netlist dir} {
    set cell [dict get $spec cell]
    set vdd [corner $corner vdd]
    set period [spec_corner $spec period $corner]
    set pw [spec_corner $spec pulse_width $corner 0]
    set pulsed [spec_get $spec pulse_inputs {}]
    set d "* function test $cell $corner\n"
    append d ".lib \"[model_lib combined]\" [corner $corner section]\n"
    append d ".include \"[file normalize $netlist]\"\n"
    append d ".temp [corner $corner temp]\n.option scale=1\n"
    append d "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    foreach i [dict get $spec inputs] {
        append d [pwl_for $i $steps $period $vdd 0.05 [expr {$i in $pulsed}] $pw] "\n"
    }
    foreach o [dict get $spec outputs] { append d "C$o $o 0 [spec_get $spec load_ff 5]f\n" }
    append d "Xdut [subckt_ports $netlist $cell] $cell\n"
    set tstop [expr {[llength $steps] * $period}]
    # largest step 0.1 ns: without it ngspice caps every step at the 0.01 ns print step (15000
    # points for 150 ns, 7x the run time); the truncation-error control still resolves every
    # edge (levels at the sample points agree within 0.3 mV on the edff_1 vectors)
    append d ".control\nset noaskquit\ntran 0.01n ${tstop}n 0 0.1n\n"
    set k 0
    foreach s $steps {
        set ts [expr {($k+1)*$period - 0.02}]
        foreach o [dict get $spec outputs] {
            append d "meas tran s${k}_$o find v($o) at=${ts}n\n"
        }
        incr k
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

proc spice_levels {spec steps corner netlist dir} {
    set dir [file normalize $dir]
    prepare_run_dir $dir combined
    set deck [file join $dir func_$corner.spice]
    set f [open $deck w]; puts -nonewline $f [spice_deck $spec $steps $corner $netlist $dir]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b [file tail $deck] > [file join $dir func_$corner.log] 2>@1}
    cd $cwd
    set mf [file join $dir func_$corner.log]
    if {![file exists $mf]} { error "ngspice gave no measurements (see [file join $dir func_$corner.log])" }
    set f [open $mf r]; set text [read $f]; close $f
    set vals [dict create]
    foreach {- name val} [regexp -all -inline {(s\d+_\w+)\s*=\s*(\S+)} $text] {
        dict set vals [string tolower $name] $val
    }
    if {[dict size $vals] == 0} {
        set why "no measurements"
        regexp -nocase -line {^.*(error|singular|abort|timestep too small).*$} $text why
        error "ngspice did not complete the transient: [string trim $why] (see $mf)"
    }
    return $vals
}

# logic value of a voltage: 1 above 80 % of vdd, 0 below 20 %, x between
proc logic_of {v vdd} {
    if {$v > 0.8*$vdd} { return 1 }
    if {$v < 0.2*$vdd} { return 0 }
    return x
}

proc compare_function {spec expected vals corner} {
    set vdd [corner $corner vdd]
    set outs [dict get $spec outputs]
    set swing [spec_get $spec swing {}]
    set errors {}
    set k 0
    foreach row $expected {
        foreach o $outs e $row {
            set key [string tolower s${k}_$o]
            if {![dict exists $vals $key]} { lappend errors "step $k $o: no measurement"; continue }
            set v [dict get $vals $key]
            set got [logic_of $v $vdd]
            if {$e ne "x" && $got ne $e} { lappend errors "step $k $o: expected $e got $got ([format %.3f $v] V)" }
            if {[dict exists $swing $o] && $e in {0 1}} {
                set frac [dict get $swing $o]
                set ok [expr {$e ? $v >= (1-$frac)*$vdd : $v <= $frac*$vdd}]
                if {!$ok} { lappend errors "step $k $o: swing [format %.3f $v] V outside $frac of the rail" }
            }
        }
        incr k
    }
    return $errors
}

proc func_test {cell corner {netlist ""} {dir ""}} {
    set spec [load_spec $cell]
    if {$netlist eq ""} { set netlist [file join build $cell $cell.pex.spice] }
    if {$dir eq ""} { set dir [file join [file dirname $netlist] func] }
    file mkdir $dir
    set steps [expand_steps $spec]
    set expected [verilog_expected $spec $steps $dir]
    if {[llength $expected] != [llength $steps]} { error "Verilog model gave [llength $expected] of [llength $steps] steps" }
    set vals [spice_levels $spec $steps $corner $netlist $dir]
    return [concat [compare_function $spec $expected $vals $corner] [pulse_problems $spec $corner $netlist $dir]]
}

# cells whose outputs are pulses (a level sample cannot see them) name a transient check in
# their spec (pulse_check: script and proc); its problems count as function mismatches
proc pulse_problems {spec corner netlist dir} {
    if {![dict exists $spec pulse_check]} { return {} }
    set pc [dict get $spec pulse_check]
    uplevel #0 [list source [file join $::repo [dict get $pc script]]]
    set pdir [file join $dir pulse_$corner]
    file mkdir $pdir
    return [lmap p [[dict get $pc proc] [dict get $spec cell] $corner [file normalize $netlist] [file normalize $pdir]] {string cat "pulse: " $p}]
}

if {[info script] eq $argv0} {
    lassign $argv cell corner netlist
    set rpt [file join build $cell func_$corner.rpt]
    if {[catch {func_test $cell $corner $netlist} errors]} { set errors [list "error: $errors"] }
    set f [open $rpt w]
    foreach e $errors { puts $f $e }
    puts $f "func $cell $corner: [expr {[llength $errors] ? "FAIL [llength $errors]" : "ok"}]"
    close $f
    puts "func $cell $corner: [expr {[llength $errors] ? "FAIL ([lindex $errors 0])" : "ok"}]"
    exit [expr {[llength $errors] > 0}]
}
