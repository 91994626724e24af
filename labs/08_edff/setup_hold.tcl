# Setup and hold of D and DE of the enable flip-flops (inpulse__edff_1/_2) on the extracted
# netlist with parasitics, bisected inside ONE ngspice session per corner (.control loop with
# alterparam/reset). Copies of the cell share CLK; each copy tests one case:
#   D  s r/f : DE = 1, D rises/falls tsu before the CLK edge, Q starts opposite (capture)
#   D  h r/f : DE = 1, D rises/falls th after the edge, the value before it must be captured
#   DE s r   : DE rises tsu before the edge, D opposite to Q: D must be captured   (x = D 1 / 0)
#   DE s f   : DE falls tsu before the edge, D opposite to Q: Q must be kept
#   DE h r   : DE rises th after the edge (DE = 0 at the edge), D opposite to Q: Q must be kept
#   DE h f   : DE falls th after the edge (DE = 1 at the edge), D opposite to Q: D must be captured
# Capture cases pass when Q is past VDD/2 at edge + 1.10 x its reference clk-to-Q (clk-to-Q
# push-out <= 10 %; reference: the data 1.2 ns away from the edge) and still at the end;
# keep cases pass when Q never crosses VDD/2 after the edge. Setup = smallest passing time from
# the data edge to the CLK edge, hold = smallest passing time from the CLK edge to the data edge
# (negative: the data may change before the edge). 50 % points, slews 0.1 ns (0-100 %), Q load
# 5 fF. The tt session also measures clk-to-Q with 2 fF and 20 fF loads. `width` (own clocks,
# same criterion): the narrowest CLK high pulse at the edge and CLK low pulse before it.
#
# usage (repo root, after flow/check_cell.tcl or flow/extract.tcl made build/<cell>/<cell>.pex.spice):
#   tclsh labs/08_edff/setup_hold.tcl [CELL] [corners...]      (default inpulse__edff_1, all five)
#   tclsh labs/08_edff/setup_hold.tcl CELL width [corners...]  (minimum pulse widths, default tt)
#   tclsh labs/08_edff/setup_hold.tcl report CELL...           (markdown tables from the logs)
# writes build/<cell>/setup_hold/<corner>.{spice,log} and build/<cell>/setup_hold/summary.txt
# The lab grader sources this file for setup_d_ss (setup of D to the rising CLK edge at ss).
source [file join [file dirname [file normalize [info script]]] .. .. flow guard.tcl]
set ::sh_repo [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $::sh_repo flow corners.tcl]

# case name -> {Dwave DEwave expect kind param}; waves are PWL breakpoint lists of {time value}
# with value 0/1 and times as expressions of te (edge), tsu/th (the bisected parameter).
# Before the tested edge: CLK rises at 1 ns with DE = 1 and D = the initial Q, falls at 2 ns.
proc sh_cases {which} {
    set all {
        d_sr  {D {0 0 s 1} DE {0 1} q 1 kind cap}
        d_sf  {D {0 1 s 0} DE {0 1} q 0 kind cap}
        d_hr  {D {0 1 3 0 h 1} DE {0 1} q 0 kind cap}
        d_hf  {D {0 0 3 1 h 0} DE {0 1} q 1 kind cap}
        de_sr1 {D {0 0 3 1} DE {0 1 2.5 0 s 1} q 1 kind cap}
        de_sr0 {D {0 1 3 0} DE {0 1 2.5 0 s 1} q 0 kind cap}
        de_sf1 {D {0 0 3 1} DE {0 1 s 0} q 0 kind keep}
        de_sf0 {D {0 1 3 0} DE {0 1 s 0} q 1 kind keep}
        de_hr1 {D {0 0 3 1} DE {0 1 2.5 0 h 1} q 0 kind keep}
        de_hr0 {D {0 1 3 0} DE {0 1 2.5 0 h 1} q 1 kind keep}
        de_hf1 {D {0 0 3 1} DE {0 1 h 0} q 1 kind cap}
        de_hf0 {D {0 1 3 0} DE {0 1 h 0} q 0 kind cap}
    }
    # minimum CLK pulse widths (own clocks): high pulse of width p at the edge; low pulse of
    # width p before the edge, D changed while CLK was high
    set width {
        w_hi {D {0 0 2.5 1} DE {0 1} CLK {0 0 1 1 2 0 4 1 h 0} q 1 kind cap lo 0.1e-9}
        w_lo {D {0 0 2.5 1} DE {0 1} CLK {0 0 1 1 s 0 4 1} q 1 kind cap lo 0.1e-9}
    }
    if {$which eq "all"} { return $all }
    if {$which eq "width"} { return $width }
    set out {}
    foreach {k v} [concat $all $width] { if {$k in $which} { lappend out $k $v } }
    return $out
}

# PWL source text for a wave: time tokens are numbers (ns), s (te - p) or h (te + p)
proc sh_pwl {name node wave p} {
    set pts {}
    set prev ""
    foreach {t v} $wave {
        set level "{$v*vdd}"
        switch $t {
            s { set tt "te-$p" }
            h { set tt "te+$p" }
            default { set tt "${t}n" }
        }
        if {$prev eq ""} {
            lappend pts 0 $level
        } else {
            lappend pts "{$tt-sl/2}" "{$prev*vdd}" "{$tt+sl/2}" $level
        }
        set prev $v
    }
    return "V$name $node 0 PWL([join $pts { }])"
}

proc sh_deck {cell netlist corner cases iters loads} {
    set vdd [corner $corner vdd]
    set tend 6.8
    set d "* setup/hold $cell $corner\n"
    append d ".lib \"[model_lib]\" [corner $corner section]\n"
    append d ".include \"[file normalize $netlist]\"\n.temp [corner $corner temp]\n"
    set params "vdd=$vdd sl=0.1n te=4n"
    foreach {m c} $cases { append params " p_$m=1.2n" }
    append d ".param $params\n"
    append d "VVPWR VPWR 0 {vdd}\nVVGND VGND 0 0\n"
    append d "VCLK CLK 0 PWL(0 0 {1n-sl/2} 0 {1n+sl/2} {vdd} {2n-sl/2} {vdd} {2n+sl/2} 0 {te-sl/2} 0 {te+sl/2} {vdd})\n"
    set ports [subckt_ports $netlist $cell]
    foreach {m c} $cases {
        append d [sh_pwl d_$m d_$m [dict get $c D] p_$m] "\n"
        append d [sh_pwl e_$m e_$m [dict get $c DE] p_$m] "\n"
        set ck CLK
        if {[dict exists $c CLK]} { set ck clk_$m; append d [sh_pwl clk_$m clk_$m [dict get $c CLK] p_$m] "\n" }
        set map [dict create VGND VGND VNB VGND VPWR VPWR VPB VPWR CLK $ck D d_$m DE e_$m Q q_$m]
        append d "X$m [lmap p $ports {dict get $map $p}] $cell\nC$m q_$m 0 5f\n"
    }
    # clk-to-Q against load: D rises / falls well before the edge, Q loads as given
    foreach l $loads {
        foreach {tag w} {r {0 0 2.8 1} f {0 1 2.8 0}} {
            set m ld${tag}$l
            append d [sh_pwl d_$m d_$m $w 0] "\n"
            set map [dict create VGND VGND VNB VGND VPWR VPWR VPB VPWR CLK CLK D d_$m DE VPWR Q q_$m]
            append d "X$m [lmap p $ports {dict get $map $p}] $cell\nC$m q_$m 0 ${l}f\n"
        }
    }
    set h [expr {$vdd/2}]
    append d ".control\nset noaskquit\n"
    append d "tran 10p ${tend}n\n"
    # reference clk-to-Q of every capture case (data 1.2 ns from the edge); values kept in
    # ngspice string variables, which survive the later transient runs
    append d "let refmax = 0\n"
    foreach {m c} $cases {
        set dir [expr {[dict get $c q] ? "rise" : "fall"}]
        if {[dict get $c kind] eq "cap"} {
            set ck [expr {[dict exists $c CLK] ? "clk_$m" : "CLK"}]
            append d "meas tran r_$m trig v($ck) val=$h td=3.5n rise=1 targ v(q_$m) val=$h td=3.5n $dir=1\n"
            append d "let t = r_$m\nset ref_$m = \"\$&t\"\nif t > refmax\n let refmax = t\nend\n"
        }
    }
    append d "set refmax = \"\$&refmax\"\n"
    foreach {m c} $cases {
        if {[dict get $c kind] ne "cap"} { append d "set ref_$m = \$refmax\n" }
        append d "set lo_$m = [expr {[dict exists $c lo] ? [dict get $c lo] : -0.8e-9}]\nset hi_$m = 1.2e-9\n"
    }
    foreach l $loads {
        append d "meas tran ldr$l trig v(CLK) val=$h td=3.5n rise=1 targ v(q_ldr$l) val=$h td=3.5n rise=1\n"
        append d "meas tran ldf$l trig v(CLK) val=$h td=3.5n rise=1 targ v(q_ldf$l) val=$h td=3.5n fall=1\n"
        append d "echo LOAD $l rise \$&ldr$l fall \$&ldf$l\n"
    }
    append d "repeat $iters\n"
    foreach {m c} $cases {
        append d "  let mid = (\$lo_$m + \$hi_$m)/2\n  set mid_$m = \"\$&mid\"\n  alterparam p_$m = \$mid_$m\n"
    }
    append d "  reset\n  tran 10p ${tend}n\n"
    foreach {m c} $cases {
        set e [dict get $c q]
        set cmp [expr {$e ? ">" : "<"}]
        if {[dict get $c kind] eq "cap"} {
            append d "  let tq = 4e-9 + 1.1*\$ref_$m\n  set tqs = \"\$&tq\"\n"
            append d "  meas tran a_$m find v(q_$m) at=\$tqs\n  meas tran b_$m find v(q_$m) at=[expr {$tend-0.05}]n\n"
            append d "  if (a_$m $cmp $h) & (b_$m $cmp $h)\n"
        } else {
            set ext [expr {$e ? "min" : "max"}]
            append d "  meas tran a_$m $ext v(q_$m) from=4n to=[expr {$tend-0.05}]n\n"
            append d "  if a_$m $cmp $h\n"
        }
        append d "    set hi_$m = \$mid_$m\n  else\n    set lo_$m = \$mid_$m\n  end\n"
    }
    append d "  destroy all\nend\n"
    foreach {m c} $cases {
        append d "echo RESULT $m ref \$ref_$m bound \$hi_$m\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# run one corner; returns dict case -> {ref bound} (seconds) and, when loads given, LOAD lines
proc sh_run {cell netlist corner dir {which all} {iters 14} {loads {}}} {
    set dir [file normalize $dir]
    prepare_run_dir $dir
    set cases [sh_cases $which]
    set f [open [file join $dir $corner.spice] w]
    puts -nonewline $f [sh_deck $cell $netlist $corner $cases $iters $loads]; close $f
    set cwd [pwd]; cd $dir
    catch {exec timeout $::hang_guard ngspice -b $corner.spice > $corner.log 2>@1}
    cd $cwd
    set f [open [file join $dir $corner.log] r]; set log [read $f]; close $f
    set r [dict create]
    foreach {- m ref b} [regexp -all -inline {RESULT (\w+) ref (\S+) bound (\S+)} $log] {
        dict set r $m [list $ref $b]
    }
    foreach {- l a b} [regexp -all -inline {LOAD (\S+) rise (\S+) fall (\S+)} $log] {
        dict set r load$l [list $a $b]
    }
    if {[dict size $r] < [llength $cases]/2} { error "ngspice gave no results (see $dir/$corner.log)" }
    return $r
}

# lab 08 margin: setup of D to the rising CLK edge at ss (larger of D rising / falling), ns
proc setup_d_ss {cell pex dir} {
    set r [sh_run $cell $pex ss [file join $dir setup_d] {d_sr d_sf}]
    set v {}
    foreach m {d_sr d_sf} {
        lassign [dict get $r $m] ref b
        if {![string is double -strict $b] || $b >= 1.19e-9} { error "D is not captured with 1.2 ns of setup ($m)" }
        lappend v $b
    }
    return [expr {max([lindex $v 0], [lindex $v 1])*1e9}]
}

# markdown tables from the RESULT / LOAD lines of build/<cell>/setup_hold/<corner>.log
proc sh_log {cell corner} {
    set f [file join $::sh_repo build $cell setup_hold $corner.log]
    if {![file exists $f]} { return {} }
    set fh [open $f r]; set log [read $fh]; close $fh
    set r [dict create]
    foreach {- m ref b} [regexp -all -inline {RESULT (\w+) ref (\S+) bound (\S+)} $log] { dict set r $m [list $ref $b] }
    foreach {- l a b} [regexp -all -inline {LOAD (\S+) rise (\S+) fall (\S+)} $log] { dict set r load$l [list $a $b] }
    return $r
}
proc sh_ps {v} { expr {[string is double -strict $v] ? round($v*1e12) : "-"} }
proc sh_report {cells} {
    set names {tt "tt 25C 1.80V" ss "ss 100C 1.60V" ff "ff -40C 1.95V" sf "sf 25C 1.80V" fs "fs 25C 1.80V"}
    set out ""
    foreach cell $cells {
        append out "\n### $cell: D (DE = 1)\n\n"
        append out "| corner | clk-to-Q rise | clk-to-Q fall | setup D rise | setup D fall | hold D rise | hold D fall |\n|---|---|---|---|---|---|---|\n"
        set rows2 ""
        foreach {c n} $names {
            set r [sh_log $cell $c]
            if {![dict size $r]} continue
            set v {}
            foreach m {d_sr d_sf d_hr d_hf} { lappend v [sh_ps [lindex [dict get $r $m] 1]] }
            append out "| $n | [sh_ps [lindex [dict get $r d_sr] 0]] | [sh_ps [lindex [dict get $r d_sf] 0]] | [join $v { | }] |\n"
            set v {}
            foreach m {de_sr1 de_sr0 de_sf1 de_sf0 de_hr1 de_hr0 de_hf1 de_hf0} { lappend v [sh_ps [lindex [dict get $r $m] 1]] }
            append rows2 "| $n | [join $v { | }] |\n"
        }
        append out "\n### $cell: DE (D opposite to Q)\n\n"
        append out "| corner | setup DE rise, D=1 | setup DE rise, D=0 | setup DE fall, Q=0 kept | setup DE fall, Q=1 kept | hold DE rise, Q=0 kept | hold DE rise, Q=1 kept | hold DE fall, D=1 | hold DE fall, D=0 |\n|---|---|---|---|---|---|---|---|---|\n"
        append out $rows2
        set r [sh_log $cell tt]
        if {[dict exists $r load2] && [dict exists $r load20]} {
            lassign [dict get $r load2] a2 b2; lassign [dict get $r load20] a20 b20
            append out [format "\nclk-to-Q at tt, 2 fF / 20 fF: rise %d / %d ps, fall %d / %d ps; slope rise %.2f ps/fF, fall %.2f ps/fF\n" \
                [sh_ps $a2] [sh_ps $a20] [sh_ps $b2] [sh_ps $b20] [expr {($a20-$a2)*1e12/18}] [expr {($b20-$b2)*1e12/18}]]
        }
    }
    return $out
}

if {[info script] eq $argv0 && [lindex $argv 0] eq "report"} {
    puts [sh_report [lrange $argv 1 end]]
    exit 0
}
if {[info script] eq $argv0} {
    set cell [expr {[llength $argv] ? [lindex $argv 0] : "inpulse__edff_1"}]
    set clist [lrange $argv 1 end]
    set which all
    if {[lindex $clist 0] eq "width"} {
        set which width
        set clist [lrange $clist 1 end]
        if {![llength $clist]} { set clist {tt} }
    }
    if {![llength $clist]} { set clist {tt ss ff sf fs} }
    set netlist [file join $::sh_repo build $cell $cell.pex.spice]
    set dir [file join $::sh_repo build $cell [expr {$which eq "width" ? "width" : "setup_hold"}]]
    set rows {}
    foreach c $clist {
        set loads [expr {$c eq "tt" && $which eq "all" ? {2 20} : {}}]
        if {[catch {sh_run $cell $netlist $c $dir $which 14 $loads} r]} { puts "$c: $r"; continue }
        set line [format "%-3s" $c]
        dict for {m v} $r {
            lassign $v a b
            if {[string match load* $m]} {
                append line [format "  %s clk-to-Q rise %.1f fall %.1f ps" $m [expr {$a*1e12}] [expr {$b*1e12}]]
            } else {
                append line [format "  %s ref %.1f bound %.1f" $m [expr {$a*1e12}] [expr {$b*1e12}]]
            }
        }
        lappend rows $line
        puts $line
    }
    set f [open [file join $dir summary.txt] w]; puts $f [join $rows \n]; close $f
}
