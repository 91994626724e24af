# Issue-5 proof: a 16-bit chain of lab-6 blocks (4 x inpulse__sub4_1 driven by inpulse__pgen5_1)
# shifts the written pattern (pattern.txt) correctly at tt and ss, side by side with a chain of 16
# sky130_fd_sc_hd__dfxtp_1 in the same ngspice sessions (one per corner), both Magic-extracted
# with parasitic R and C (flow/extract.tcl).
# usage: tclsh tests/cases/chain/run.tcl [-corners {tt ss}] [-iter N] [-period NS|{tt NS ss NS}]
#        [-reuse 1] [-expect FILE] [-doc MD] [-sim 0]
# (-period: the stated clock period in ns, one for every corner or one per corner; default
# {tt 4.0 ss 12.5}: at ss the pulse train of inpulse__pgen5_1 ends ~7.7 ns after the CLK edge,
# the block (block/run.tcl) is clocked at 12.5 ns for that reason)
# (-expect: the bits DOUT must show, default pattern.txt itself, the input; a file with one bit
# changed must make the run fail. -doc: write the figures to MD, e.g. docs/chain16.md.
# -sim 0: no simulation, the verdict from the last run's ngspice logs)
# (-gen ideal: ideal phase sources instead of inpulse__pgen5_1; auto uses the generator when its
# layout exists. -reuse 1 skips DRC, extraction and LVS when build/chain already holds the extractions)
# Work folder: build/chain. Last line: "chain16 ok ..." or "chain16 FAIL ..." (exit 1 on failure).
# Per corner, in one session: (1) the pattern at the stated clock (both chains), (2) energy at
# data activity 0.5 and 0 at the stated clock, (3) a bisection of the clock period of each chain
# between a lower bound and the stated period (the pattern must shift at every tried period).
# The corners' sessions run side by side.
set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. ..]]
source [file join $repo flow corners.tcl]
source [file join $repo flow lvs.tcl]

# ---- settings ----------------------------------------------------------------------------
set opt [dict create -corners {tt ss} -iter 3 -period {tt 4.0 ss 12.5} -reuse 0 -gen auto -expect {} -doc {} -sim 1]
foreach {k v} $argv { dict set opt $k $v }
set clist [dict get $opt -corners]
# the stated clock (ns) per corner, the same for both chains: a scalar applies to every corner
set Pstated [dict get $opt -period]
if {[llength $Pstated] == 1} { set Pstated [concat {*}[lmap c $clist {list $c $Pstated}]] }
foreach c $clist { if {![dict exists $Pstated $c]} { error "-period gives no period for corner $c" } }
proc stated {corner} { dict get $::Pstated $corner }
# bisection of the period between a lower bound and the stated period; the lower bound is
# simulated first and must fail (if a chain passes there, its highest clock is only a bound);
# per corner {chain16 dff16} in ns (dff16 shifted the 8-bit sequence at 0.5 ns at tt)
set Plow {tt {0.5 0.2} ss {1.0 0.4}}
# ideal phases (only while no generator): pulse width per corner, gap between pulses (ns)
set pw {tt 0.4 ss 0.5}
set gap 0.2
set slew 0.05
set loadf 2

set work [file join $repo build chain]
file mkdir $work
set log [open [file join $work run.log] w]
proc say {msg} { puts $msg; puts $::log $msg; flush $::log }
set fails {}
proc fail {msg} { lappend ::fails $msg; say "FAIL $msg" }

# ---- pattern -----------------------------------------------------------------------------
proc read_bits {path} {
    set f [open $path r]; set bits {}
    foreach l [split [read $f] \n] {
        if {[string match "#*" [string trim $l]]} continue
        foreach c [split [string map {" " "" "\t" ""} $l] ""] {
            if {$c in {0 1}} { lappend bits $c } else { error "bad character '$c' in $path" }
        }
    }
    close $f
    return $bits
}
set pat [read_bits [file join $here pattern.txt]]
if {[llength $pat] < 64} { error "pattern.txt holds [llength $pat] bits, at least 64 needed" }
set pat [lrange $pat 0 63]
# the expected output bits (DOUT in cycle m = input of cycle m-16)
set expf [dict get $opt -expect]
if {$expf eq ""} { set expat $pat } else {
    set expat [read_bits [file normalize $expf]]
    if {[llength $expat] < 64} { error "$expf holds [llength $expat] bits, at least 64 needed" }
    set expat [lrange $expat 0 63]
    set nd 0
    foreach a $pat b $expat { incr nd [expr {$a != $b}] }
    puts "expected pattern from $expf ($nd of 64 bits differ from the input)"
}
# activity 0.5: 64 bits from a 15-bit LFSR (x^15+x^14+1); activity 0: all zeros
proc lfsr_bits {n seed} {
    set s $seed; set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b [expr {(($s >> 14) ^ ($s >> 13)) & 1}]
        set s [expr {(($s << 1) | $b) & 0x7fff}]
        lappend out $b
    }
    return $out
}
set rnd [lfsr_bits 64 0x2C5A]
proc activity {bits} {
    set t 0
    for {set i 1} {$i < [llength $bits]} {incr i} { incr t [expr {[lindex $bits $i] != [lindex $bits $i-1]}] }
    expr {double($t)/([llength $bits]-1)}
}

# ---- layouts -----------------------------------------------------------------------------
set pgen [expr {[dict get $opt -gen] ne "ideal" && [file exists [file join $repo cells inpulse__pgen5_1 inpulse__pgen5_1.mag]]}]
exec tclsh [file join $here chain16.tcl] -out $work {*}[expr {$pgen ? {} : {-ideal}}]
# the committed layouts are the generator version
foreach m [expr {$pgen ? {chain16 dff16} : {dff16}}] {
    set a [open [file join $work $m.mag]]; set ta [read $a]; close $a
    set b [open [file join $here $m.mag]]; set tb [read $b]; close $b
    if {$ta ne $tb} { fail "$m.mag differs from the layout chain16.tcl writes (re-run it)" }
}
set kit [file join $work kit]
file mkdir $kit
set ff sky130_fd_sc_hd__dfxtp_1
# the kit layout, copied into build/ without its GDS pointers (never committed)
set f [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $ff.mag]]; set t [read $f]; close $f
set t [join [lsearch -all -inline -not -regexp [split $t \n] {GDS_(FILE|START|END)}] \n]
set f [open [file join $kit $ff.mag] w]; puts -nonewline $f $t; close $f

set magpath [list [file join $repo tech] [file join $repo cells inpulse__sub4_1] \
                 [file join $repo cells inpulse__pgen5_1] $kit $work]
proc magic_script {script mag outdir} {
    set ::env(MAG) $mag
    set ::env(MAGPATH) $::magpath
    set ::env(OUTDIR) $outdir
    set ::env(OUT) $outdir
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec timeout $::hang_guard magic -dnull -noconsole -rcfile $rc $script < /dev/null >& $outdir.log}
}
set reuse [expr {[dict get $opt -reuse] && [file exists [file join $work ext_chain16 chain16.pex.spice]] && [file exists [file join $work ext_dff16 dff16.pex.spice]]}]
if {$reuse} { say "reusing the extractions in $work (no DRC, extraction or LVS in this run)" }
# Magic DRC (full) of both parents
set drcscript [file join $work drc_count.tcl]
set f [open $drcscript w]
puts $f {source [file join $env(FLOWDIR) magic_common.tcl]
load_top
drc style drc(full)
drc on
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] { incr n [llength $boxes]; puts "DRCWHY [llength $boxes] $why" }
set f [open $env(OUT) w]; puts $f "drc_errors $n"; close $f
quit -noprompt}
close $f
set ::env(FLOWDIR) [file join $repo flow]
foreach m [expr {$reuse ? {} : {chain16 dff16}}] {
    set rpt [file join $work drc_$m.rpt]
    file delete $rpt
    magic_script $drcscript [file join $work $m.mag] $rpt
    set n -1
    if {[file exists $rpt]} { set f [open $rpt]; regexp {drc_errors (\d+)} [read $f] -> n; close $f }
    say "drc $m: $n errors (Magic drc(full))"
    if {$n != 0} { fail "Magic DRC of $m: $n errors" }
}
# extraction with R and C, and LVS against the hand-written references
foreach m [expr {$reuse ? {} : {chain16 dff16}}] {
    set d [file join $work ext_$m]
    file delete -force $d; file mkdir $d
    magic_script [file join $repo flow extract.tcl] [file join $work $m.mag] $d
    if {![file exists [file join $d $m.pex.spice]]} { fail "extraction of $m (see $d.log)" }
}
proc slurp {p} { set f [open $p]; set t [read $f]; close $f; return $t }
set ref [file join $work chain16_ref.cdl]
set f [open $ref w]
puts $f [slurp [file join $here [expr {$pgen ? "chain16.cdl" : "chain16_ideal.cdl"}]]]
puts $f [slurp [file join $repo cells inpulse__sub4_1 inpulse__sub4_1.cdl]]
if {$pgen} { puts $f [slurp [file join $repo cells inpulse__pgen5_1 inpulse__pgen5_1.cdl]] }
close $f
set ref2 [file join $work dff16_ref.cdl]
set kitsp [slurp [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
regexp "\\.subckt $ff .*?\\.ends" $kitsp ffsub
set f [open $ref2 w]; puts $f [slurp [file join $here dff16.cdl]]; puts $f $ffsub; close $f
foreach {m r} [expr {$reuse ? {} : [list chain16 $ref dff16 $ref2]}] {
    set res [run_lvs [file join $work ext_$m $m.lvs.spice] $r $m [file join $work lvs_$m.rpt]]
    say "lvs $m: $res"
    if {$res ne "ok"} { fail "LVS of $m: $res" }
}

# ---- area --------------------------------------------------------------------------------
proc mag_w {mag} { regexp {FIXED_BBOX\s+(-?\d+)\s+-?\d+\s+(-?\d+)} [slurp $mag] -> a b; expr {($b-$a)/200.0} }
proc used_width {mag} {
    # sum of the widths of the used cells (a one-row parent)
    set w 0.0; set cells {}
    foreach {- c} [regexp -all -inline -line {^use (\S+)} [slurp $mag]] { lappend cells $c }
    foreach c $cells {
        foreach d $::magpath { if {[file exists [file join $d $c.mag]]} { set w [expr {$w + [mag_w [file join $d $c.mag]]}]; break } }
    }
    return [list $w $cells]
}
lassign [used_width [file join $work chain16.mag]] wP cellsP
lassign [used_width [file join $work dff16.mag]] wF cellsF
set tapw [mag_w [file join $repo tech inpulse__tap_1.mag]]
set ntapP [llength [lsearch -all $cellsP inpulse__tap_1]]
set ntapF [llength [lsearch -all $cellsF inpulse__tap_1]]
set areaP [expr {$wP*2.72}]; set areaF [expr {$wF*2.72}]
set areaPc [expr {($wP-$ntapP*$tapw)*2.72}]; set areaFc [expr {($wF-$ntapF*$tapw)*2.72}]
say [format "area chain16 %.2f um2 (%.2f without its %d tap cells; generator %s), dff16 %.2f um2 (%.2f without its %d tap cells), ratio %.3f (%.3f)" \
         $areaP $areaPc $ntapP [expr {$pgen ? "included" : "not present: ideal phases"}] $areaF $areaFc $ntapF \
         [expr {$areaP/$areaF}] [expr {$areaPc/$areaFc}]]

# ---- ngspice deck ------------------------------------------------------------------------
# Three data sequences, selected per run by the parameters mp, me, ms (value of DIN in cycle n is
# vdd*(mp*pat_n + me*en_n + ms*sh_n)): the written pattern (64 bits), the energy sequence (48 bits
# from the LFSR, activity about 0.5, then 48 zeros) and a short search sequence (8 bits, runs and
# alternation) used by the bisection. DOUT in cycle m must equal the input of cycle m-16.
set ens [concat [lrange $rnd 0 47] [lrepeat 48 0]]
set shs {1 0 1 1 0 0 1 0}
set ncyc 96
proc seqbit {seq n} { expr {$n < [llength $seq] ? [lindex $seq $n] : 0} }
proc pwl_bits {name node perparam tchg vdd comp} {
    set prev [expr {$comp ? $vdd : 0}]
    set pts [list 0 $prev]
    for {set n 0} {$n < $::ncyc} {incr n} {
        set b [seqbit $::pat $n]; set e [seqbit $::ens $n]; set h [seqbit $::shs $n]
        set sum "mp*$b+me*$e+ms*$h"
        set v [expr {$comp ? "{$vdd*(1-($sum))}" : "{$vdd*($sum)}"}]
        lappend pts "{$n*$perparam+$tchg}" $prev "{$n*$perparam+$tchg+[expr {$::slew*1e-9}]}" $v
        set prev $v
    }
    return "V$name $node 0 PWL([join $pts { }])"
}

# one simulation of both chains at periods pp and pf over ncyc cycles: DOUT checked in cycles
# 16..ncyc-1 against vector exp (sets errp, errf); energies (J) integrated over the windows
# (cycle ranges) into ep<k>/ef<k> (all sources) and esp<k>/esf<k> (supply only)
proc run_text {tag ncyc exp windows sel} {
    lassign $sel mp me ms
    set t "alterparam mp = $mp\nalterparam me = $me\nalterparam ms = $ms\n"
    append t "alterparam per_p = \$&pp\nalterparam per_f = \$&pf\nreset\n"
    append t "let tstop = [expr {$ncyc+0.5}]*pp\nif pf > pp\n let tstop = [expr {$ncyc+0.5}]*pf\nend\n"
    append t "tran 25p \$&tstop\n"
    append t "let pwp = $::pwrP\nlet pwf = $::pwrF\nlet sup_p = vdd*(-i(VVPP))\nlet sup_f = vdd*(-i(VVPF))\n"
    set k 0
    set eo ""
    foreach w $windows {
        lassign $w c1 c2
        append t "let t1 = $c1*pp\nlet t2 = $c2*pp\n"
        append t "meas tran ep$k integ pwp from=\$&t1 to=\$&t2\nmeas tran esp$k integ sup_p from=\$&t1 to=\$&t2\n"
        append t "let t1 = $c1*pf\nlet t2 = $c2*pf\n"
        append t "meas tran ef$k integ pwf from=\$&t1 to=\$&t2\nmeas tran esf$k integ sup_f from=\$&t1 to=\$&t2\n"
        append eo " \$&ep$k \$&esp$k \$&ef$k \$&esf$k"
        incr k
    }
    append t "let errp = 0\nlet errf = 0\nlet m = 16\nwhile m < $ncyc\n let e = ${exp}\[m-16\]\n"
    foreach {ch per err} {doutp pp errp doutf pf errf} {
        append t " let ts = (m+1)*$per - 0.05e-9\n meas tran vo find v($ch) at=\$&ts\n"
        append t " if e > 0.5\n  if vo < 0.8*vdd\n   let $err = $err + 1\n  end\n else\n  if vo > 0.2*vdd\n   let $err = $err + 1\n  end\n end\n"
    }
    append t " let m = m + 1\nend\n"
    append t "echo RUN $tag \$&pp \$&errp \$&pf \$&errf$eo\ndestroy all\n"
    return $t
}

proc deck {corner} {
    global pgen pw gap slew loadf work Plow pat
    set vdd [corner $corner vdd]
    set w [dict get $pw $corner]
    set d "* chain16 vs dff16, $corner\n"
    append d ".lib \"[model_lib ngspice]\" [corner $corner section]\n"
    append d ".include \"[file join $work ext_chain16 chain16.pex.spice]\"\n"
    append d ".include \"[file join $work ext_dff16 dff16.pex.spice]\"\n"
    append d ".temp [corner $corner temp]\n.option scale=1\n"
    # KLU instead of SPARSE 1.3: the same circuit solved 1.7x faster (measured on this deck, tt, 20 ns)
    append d ".option klu\n"
    append d ".param per_p=[expr {[stated $corner]*1e-9}] per_f=[expr {[stated $corner]*1e-9}] mp=1 me=0 ms=0\n"
    append d "VVPP VPP 0 $vdd\nVVPF VPF 0 $vdd\n"
    set ports [subckt_ports [file join $work ext_chain16 chain16.pex.spice] chain16]
    set map [dict create VGND 0 VPWR VPP DIN dinp DINB dinbp DOUT doutp DOUTB doutbp CLK clkp]
    set t0 0.1
    set s [expr {$w + $gap}]
    if {$pgen} {
        append d "VCLKP clkp 0 PULSE(0 $vdd 0 ${slew}n ${slew}n {per_p/2-${slew}n} {per_p})\n"
        set psrc {VCLKP clkp}
        # the block's IN changes as a previous block's T would: after the CKT pulse
        set tchg "[expr {$::pgen_tchg*1e-9}]"
    } else {
        set psrc {}
        set k 0
        foreach p {CKT CK4 CK3 CK2 CK1} {
            set td [expr {($t0 + $k*$s)*1e-9}]
            append d "V$p ph_$p 0 PULSE(0 $vdd $td ${slew}n ${slew}n [expr {($w-$slew)*1e-9}] {per_p})\n"
            dict set map $p ph_$p
            lappend psrc V$p ph_$p
            incr k
        }
        set tchg [expr {($t0 + $w + 0.1)*1e-9}]
    }
    append d [pwl_bits dinp dinp per_p $tchg $vdd 0] "\n"
    append d [pwl_bits dinbp dinbp per_p $tchg $vdd 1] "\n"
    append d "Xchain [lmap p $ports {dict get $map $p}] chain16\n"
    append d "Cdoutp doutp 0 ${loadf}f\nCdoutbp doutbp 0 ${loadf}f\n"
    # the flop chain: D changes at the falling clock edge
    append d "VCLKF clkf 0 PULSE(0 $vdd 0 ${slew}n ${slew}n {per_f/2-${slew}n} {per_f})\n"
    append d [pwl_bits dinf dinf per_f "0.5*per_f" $vdd 0] "\n"
    set portsF [subckt_ports [file join $work ext_dff16 dff16.pex.spice] dff16]
    set mapF [dict create VGND 0 VPWR VPF DIN dinf DOUT doutf CLK clkf]
    append d "Xdff [lmap p $portsF {dict get $mapF $p}] dff16\n"
    append d "Cdoutf doutf 0 ${loadf}f\n"

    # --- control ---
    # energy: supply plus every source that drives the chain (clock or phases, and data)
    set ::pwrP "vdd*(-i(VVPP)) - v(dinp)*i(Vdinp) - v(dinbp)*i(Vdinbp)"
    foreach {src node} $psrc { append ::pwrP " - v($node)*i($src)" }
    set ::pwrF "vdd*(-i(VVPF)) - v(dinf)*i(Vdinf) - v(clkf)*i(VCLKF)"
    set c ".control\nset noaskquit\n"
    append c "compose pat values [join $pat { }]\n"
    append c "compose pexp values [join $::expat { }]\n"
    append c "compose ens values [join $::ens { }]\n"
    append c "compose shs values [join [concat $::shs [lrepeat 24 0]] { }]\n"
    append c "let vdd = $vdd\n"
    # errp/errf must live in the const plot: a vector made after tran belongs to the tran plot and
    # is gone after "destroy all", which made every bisection step read as a failure
    append c "let errp = 0\nlet errf = 0\n"
    set P [expr {[stated $corner]*1e-9}]
    # (1) the pattern at the stated clock
    append c "let pp = $P\nlet pf = $P\n"
    append c [run_text pattern 80 pexp {{16 80}} {1 0 0}]
    # (2) energy at the stated clock: activity 0.5 in cycles 16..48, activity 0 in cycles 64..96
    append c "let pp = $P\nlet pf = $P\n"
    append c [run_text energy 96 ens {{16 48} {64 96}} {0 1 0}]
    # (3) bisection of each chain's period on the short sequence (24 cycles)
    lassign [dict get $Plow $corner] lo loF
    append c "let lop = [expr {$lo*1e-9}]\nlet hip = $P\nlet lof = [expr {$loF*1e-9}]\nlet hif = $P\n"
    # the lower bound itself: a chain that passes there has its highest clock at or above 1/lo
    append c "let pp = lop\nlet pf = lof\n"
    append c [run_text lower 24 shs {} {0 0 1}]
    append c "if errp < 0.5\n let hip = lop\nend\nif errf < 0.5\n let hif = lof\nend\n"
    append c "let it = 0\nwhile it < [dict get $::opt -iter]\n"
    append c "let pp = (lop+hip)/2\nlet pf = (lof+hif)/2\n"
    append c [run_text bisect 24 shs {} {0 0 1}]
    append c "if errp < 0.5\n let hip = pp\nelse\n let lop = pp\nend\n"
    append c "if errf < 0.5\n let hif = pf\nelse\n let lof = pf\nend\n"
    append c "let it = it + 1\nend\n"
    append c "echo BISECT \$&hip \$&lop \$&hif \$&lof\n"
    # (4) the written pattern at the highest clock found
    append c "let pp = hip\nlet pf = hif\n"
    append c [run_text fmax 80 pexp {{16 80}} {1 0 0}]
    append c "quit\n.endc\n.end\n"
    return "$d$c"
}

# generator timing: when a previous block's T would change (ns after the CLK edge)
set pgen_tchg 0.6
set results [dict create]
set pids [dict create]
set tstart [clock seconds]
# -sim 0: no new ngspice sessions, the verdict from the logs of the last run (build/chain/sim_*)
set sim_reuse [expr {![dict get $opt -sim]}]
foreach corner $clist {
    if {$sim_reuse} { say "ngspice $corner: not run (-sim 0), reading the last run's log"; continue }
    set dir [file join $work sim_$corner]
    prepare_run_dir $dir ngspice
    set deckf [file join $dir chain_$corner.spice]
    set f [open $deckf w]; puts -nonewline $f [deck $corner]; close $f
    say "ngspice $corner: [file tail $deckf] (one session; the corners run side by side)"
    set cwd [pwd]; cd $dir
    dict set pids $corner [exec timeout $::hang_guard ngspice -b [file tail $deckf] > chain_$corner.log 2>@1 &]
    cd $cwd
}
# a finished session stays a zombie (Tcl does not reap a background child while it only waits):
# done when its /proc entry is gone or in state Z
proc running {pid} {
    if {[catch {set f [open /proc/$pid/stat]; set t [read $f]; close $f}]} { return 0 }
    expr {![regexp {\) Z } $t]}
}
set simargs [lmap {k v} $argv { if {$k in {-doc -sim -reuse}} continue; list $k $v }]
if {!$sim_reuse} {
    set f [open [file join $work sim_args.txt] w]; puts $f [concat {*}$simargs]; close $f
}
foreach corner $clist {
    set tf [file join $work sim_$corner time.txt]
    if {!$sim_reuse} {
        while {[running [dict get $pids $corner]]} { after 5000 }
        set f [open $tf w]; puts $f [expr {[clock seconds]-$tstart}]; close $f
    }
}
foreach corner $clist {
    set dir [file join $work sim_$corner]
    set text [slurp [file join $dir chain_$corner.log]]
    if {[file exists [file join $dir time.txt]]} {
        set secs [string trim [slurp [file join $dir time.txt]]]
        dict set results $corner secs $secs
        say [format "  %s session (ngspice, both chains, the corners side by side): %d s (%.0f min) wall" $corner $secs [expr {$secs/60.0}]]
    }
    set runs {}
    foreach line [regexp -all -inline -line {^RUN .*$} $text] {
        set r [lrange $line 1 end]
        lassign $r tag pp errp pf errf
        lappend runs $r
        say [format "  %s %-8s chain16 %.3f ns %s (%.0f errors)  dff16 %.3f ns %s (%.0f errors)" $corner $tag [expr {$pp*1e9}] \
                 [expr {$errp == 0 ? "ok" : "FAIL"}] $errp [expr {$pf*1e9}] [expr {$errf == 0 ? "ok" : "FAIL"}] $errf]
    }
    dict set results $corner runs $runs
    set done [regexp -line {^BISECT (\S+) (\S+) (\S+) (\S+)$} $text -> hip lop hif lof]
    if {!$done} {
        # the runs that did finish are still judged below
        fail "ngspice $corner did not finish (see [file join $dir chain_$corner.log])"
        set hip [set lop [set hif [set lof [expr {[stated $corner]*1e-9}]]]]
    }
    if {$done} { dict set results $corner bisect [list $hip $lop $hif $lof] }
    lassign [dict get $Plow $corner] lo loF
    set lowpass {}
    if {$done && [dict get $opt -iter] > 0 && abs($hip*1e9 - [stated $corner]) < 1e-6} { say "note: $corner: chain16 never passed below the stated period" }
    if {$done && [dict get $opt -iter] > 0 && abs($hif*1e9 - [stated $corner]) < 1e-6} { say "note: $corner: dff16 never passed below the stated period" }
    foreach r $runs {
        lassign $r tag pp errp pf errf
        if {$tag eq "lower"} {
            foreach {ch e l} [list chain16 $errp $lo dff16 $errf $loF] {
                if {$e == 0} {
                    lappend lowpass $ch
                    say "note: $corner: $ch shifts at the search's lower bound $l ns: its highest clock is at least [format %.0f [expr {1e3/$l}]] MHz, not found"
                }
            }
        }
        if {$tag eq "pattern" && $errp != 0} { fail "$corner: chain16 shifts the pattern wrongly at [stated $corner] ns ($errp of 64 bits)" }
        if {$tag eq "pattern" && $errf != 0} { fail "$corner: dff16 shifts the pattern wrongly at [stated $corner] ns ($errf of 64 bits)" }
        if {$tag eq "energy"} {
            if {$errp != 0} { fail "$corner: chain16 shifts the energy sequence wrongly ($errp errors)" }
            lassign [lrange $r 5 end] ep0 esp0 ef0 esf0 ep1 esp1 ef1 esf1
            # per bit per cycle: 16 bits, 32 cycles per window
            dict set results $corner energy act05 [lmap v [list $ep0 $esp0 $ef0 $esf0] {expr {$v/512.0}}]
            dict set results $corner energy act0 [lmap v [list $ep1 $esp1 $ef1 $esf1] {expr {$v/512.0}}]
        }
        if {$tag eq "fmax"} {
            if {$errp != 0} { fail "$corner: chain16 does not shift the written pattern at the bisection's period [expr {$pp*1e9}] ns" }
            if {$errf != 0} {
                say "note: $corner: dff16 does not shift the written pattern at its bisection's period: its figure holds for the 8-bit sequence only"
                dict set results $corner fmaxfailF 1
            }
        }
    }
    if {$done && [dict get $opt -iter] == 0} {
        say "  $corner highest clock: not searched (-iter 0)"
    } elseif {$done} {
        set ap [expr {"chain16" in $lowpass ? ">= " : ""}]
        set af [expr {"dff16" in $lowpass ? ">= " : ""}]
        set qf [expr {[dict exists $results $corner fmaxfailF] ? "; 8-bit sequence only, the 64-bit pattern fails there" : ""}]
        say [format "  %s highest clock: chain16 %s%.0f MHz (period %.3f ns passes, %.3f fails), dff16 %s%.0f MHz (%.3f passes, %.3f fails%s)" \
             $corner $ap [expr {1e-6/$hip}] [expr {$hip*1e9}] [expr {$lop*1e9}] $af [expr {1e-6/$hif}] [expr {$hif*1e9}] [expr {$lof*1e9}] $qf]
        if {[dict get $opt -iter] > 0} { dict set results $corner lowpass $lowpass }
    }
    foreach tag {act05 act0} {
        if {![dict exists $results $corner energy $tag]} { fail "$corner: no energy for $tag"; continue }
        lassign [dict get $results $corner energy $tag] ep esp ef esf
        say [format "  %s energy per bit per cycle at %s ns, %s: chain16 %.2f fJ (supply %.2f), dff16 %.2f fJ (supply %.2f), ratio %.3f" \
                 $corner [stated $corner] [expr {$tag eq "act05" ? "activity [format %.2f [activity [lrange $ens 0 47]]]" : "activity 0"}] \
                 [expr {$ep*1e15}] [expr {$esp*1e15}] [expr {$ef*1e15}] [expr {$esf*1e15}] [expr {$ep/$ef}]]
    }
}

# ---- verdict -----------------------------------------------------------------------------
set summary [format "%s, %d-bit pattern at %s" [expr {$pgen ? "inpulse__pgen5_1" : "IDEAL phase sources (no generator)"}] \
                 64 [join [lmap c $clist {format "%s %.0f MHz (%.2f ns)" $c [expr {1e3/[stated $c]}] [stated $c]}] {, }]]
set fmax {}
set worst 0
foreach corner $clist {
    if {[dict exists $results $corner bisect]} {
        lassign [dict get $results $corner bisect] hip - hif
        set lp [expr {[dict exists $results $corner lowpass] ? [dict get $results $corner lowpass] : {}}]
        lappend fmax "$corner [format %s%.0f [expr {"chain16" in $lp ? ">=" : ""}] [expr {1e-6/$hip}]] MHz (dff16 [format %s%.0f [expr {"dff16" in $lp ? ">=" : ""}] [expr {1e-6/$hif}]] MHz[expr {[dict exists $results $corner fmaxfailF] ? ", 8-bit sequence only" : ""}])"
        set worst [expr {max($worst, $hip)}]
    }
}
if {[dict get $opt -iter] == 0} {
    append summary "; highest clock not searched (-iter 0)"
} elseif {[llength $fmax] < [llength $clist]} {
    append summary "; highest clock $fmax (not every corner finished)"
} elseif {$worst > 0} { append summary "; highest clock chain16 [join $fmax {, }]; chain16 at all corners [format %.0f [expr {1e-6/$worst}]] MHz" }
set resf [open [file join $work results.txt] w]; puts $resf $results; close $resf
set verdict [expr {[llength $fails] ? "chain16 FAIL $summary; [llength $fails] failures: [lindex $fails 0]" : "chain16 ok $summary"}]
proc write_doc {path verdict} {
    set lines {}
    foreach l [split [slurp [file join $::work run.log]] \n] {
        if {$l eq "" || [regexp {^ngspice |^reusing } $l]} continue
        lappend lines "    [string map [list $::repo/ {}] [string trimleft $l]]"
    }
    set args [lmap {k v} $::argv { if {$k in {-doc}} continue; list $k $v }]
    set f [open $path w]
    puts $f "# 16-bit chain: 4 x inpulse__sub4_1 with inpulse__pgen5_1 against 16 x sky130_fd_sc_hd__dfxtp_1\n"
    puts $f "Generated by `tclsh tests/cases/chain/run.tcl [join [concat {*}$args] { }] -doc [dict get $::opt -doc]` (do not edit by hand)."
    set sa [file join $::work sim_args.txt]
    if {[file exists $sa]} {
        set secs [lmap c $::clist {
            if {![dict exists $::results $c secs]} continue
            format "%s %.0f min" $c [expr {[dict get $::results $c secs]/60.0}]
        }]
        puts $f "The simulations come from `tclsh tests/cases/chain/run.tcl [string trim [slurp $sa]]`"
        puts $f "(DRC, extraction and LVS of both chains, then one ngspice session per corner, side by side; wall"
        puts $f "time of the sessions from their common start: [join $secs {, }], on a shared 8-core machine)."
        puts $f "This proof is not part of `make check` (it does not fit the CI budget); run it by hand."
    }
    puts $f "Both chains are Magic parents of abutted rows with taps (tests/cases/chain/chain16.tcl), extracted"
    puts $f "with R and C and simulated side by side in one ngspice session per corner"
    puts $f "(model library `[file tail [file dirname [model_lib ngspice]]]/[file tail [model_lib ngspice]]`)."
    puts $f "chain16 is clocked by one CLK into inpulse__pgen5_1; dff16 by the same CLK waveform."
    puts $f "The pattern is tests/cases/chain/pattern.txt (64 bits); DOUT must equal the input 16 cycles earlier"
    puts $f "at 0.8/0.2 vdd, sampled 50 ps before the next rising CLK edge. Energy per bit per cycle: supply plus"
    puts $f "every driving source (clock, data), over 32 cycles, divided by 16 bits x 32 cycles; \"supply\" is VPWR"
    puts $f "alone. Stated clock period: [join [lmap c $::clist {list $c [stated $c] ns}] {, }] (both chains). Highest clock: the"
    puts $f "lower bound ([join [lmap {c v} $::Plow {format "%s chain16 %s ns, dff16 %s ns" $c {*}$v}] {; }]) is simulated first and must fail, then a bisection of each"
    puts $f "chain's period on an 8-bit sequence ([dict get $::opt -iter] steps between the lower bound and the stated period),"
    puts $f "then the 64-bit pattern re-checked at the period found. dff16 is clocked by an ideal source (50 ps edges)"
    puts $f "straight into its 16 CLK pins, chain16 through inpulse__pgen5_1: the dff16 figures carry no clock tree.\n"
    puts $f "Result: **[string map [list $::repo/ {}] $verdict]**\n"
    puts $f "Run log (figures):\n"
    puts $f [join $lines \n]
    close $f
    puts "wrote $path"
}
say $verdict
close $log
if {[dict get $opt -doc] ne ""} { write_doc [file join $repo [dict get $opt -doc]] $verdict }
exit [expr {[llength $fails] > 0}]
