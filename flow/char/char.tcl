# Characterization of one cell at one corner into a Liberty file, from the Magic-extracted
# netlist with parasitics and ONE ngspice session.
#
# usage: tclsh flow/char/char.tcl <cell> <corner> <outfile.lib>
#   corner: tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95
#   reads  build/<cell>/<cell>.pex.spice (env CHAR_PEX overrides), cells/<cell>/spec.tcl
#          (env CHAR_SPEC overrides), cells/<cell>/<cell>.mag FIXED_BBOX for the area
#          (env CHAR_MAG overrides)
#   scratch build/char/<cell>/<corner>/ (deck char.sp, log char.log)
#
# spec keys read: inputs, outputs, and optionally `dict set spec char {...}` with:
#   type        latch | ff | plat   (pulse | sub: handled by flow/char/pulse_char.tcl)
#                                   latch: level-sensitive, transparent while <clock> is 1;
#                                   ff: captures <data> on the rising edge of <clock>;
#                                   plat: pulsed latch, transparent during a pulse on <clock>.
#               default: latch if inputs has GATE, ff if CLK, plat if CKP.
#   clock       enable / clock / pulse pin (default GATE, CLK, CKP by type)
#   data        data pin (default D)
#   data_bar    pins driven with the complement of data (default DB if an input, else none)
#   outputs     list {pin polarity ...}: 1 = follows the stored bit, 0 = its complement
#               (default: every spec output, polarity 0 for names ending in B or N)
#   tie         list {pin value ...} for other inputs, held constant (default none)
#   next        Liberty next_state / data_in expression (default: the data pin), for cells
#               whose tied inputs select the data (scan mux, enable)
#   data_arc    1: also characterize the transparent data->output arc (default 1 for latch,
#               0 for plat: a pulse-enabled cell is not used transparently)
#   pulse_width plat only: 50 %-50 % width (ns) of the clock pulse used for the delay tables
#               and the setup/hold runs, scalar or dict {tt .. ss .. ff ..}. It is widened to
#               the full ramp time at slow input slews. (default 0.5)
#   slew_index load_index cons_index mpw_index   override the table indices (ns, pF); plat
#               cells default to loads up to 5 fF (their outputs are the storage nodes)
#   cons_load   load (pF) of the setup/hold and pulse-width runs (default: second load index;
#               plat 0.003, the same load)
#   time_scale  multiplies the corner's time scale K (windows, search bounds) for slow cells
#
# What is produced (units ns, pF, pJ per transition, nW):
#   cell_rise/cell_fall/rise_transition/fall_transition, 5x5 over input slew x load, for
#   clock->outputs (rising_edge, non_unate) and, when data_arc, data->outputs (combinational);
#   setup/hold rise and fall constraints 3x3 (clock slew x data slew) on the data pin by
#   bisection: setup and ff hold pass when the clock-to-output (latch setup: data-to-output,
#   or opening-to-output when the data arrives before the latch opens) delay is pushed out by
#   at most 10 % over its value with ample margin and the captured value is held; latch/plat
#   hold passes when the output moves by less than 10 % of VDD away from the held value (plat:
#   beyond the move the same D/DB edge causes when it starts after the clock edge has ended;
#   the outputs of a pulsed latch are its storage nodes and a data edge always disturbs them).
#   plat: setup/hold to the falling clock edge (end of the pulse), D and data_bar switched
#   together; data_bar pins get the data pin's constraints with rise and fall exchanged.
#   Table points are checked (output crossed 50 % and finished its 20-80 % swing inside the
#   window); if one does not fit, the table runs are repeated with the windows doubled (up to
#   x16; only their K part, so time_scale and the table_scale reached multiply).
#   min_pulse_width (high for latch/plat/ff, low for ff): narrowest pulse (50 %-50 %, never
#   below the full-swing ramp) with the same push-out criterion.
#   pin capacitance (rise/fall) from the charge an input draws on an edge that does not switch
#   the output (slew index 2); internal power as energy per transition (supply energy over
#   the event minus leakage, minus C*V^2/2 of each switching load, as in the kit Liberty);
#   leakage per state: every reachable combination of every input (the tied pins included) and
#   the stored bit, the supply power at rest with gmin 1e-15 and each state checked settled
#   (charlib.tcl leak_*); `when` names every input and output.
# Slew thresholds 20/80 %, delay thresholds 50 %, ramps of slew/0.6 (as the kit library).
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

# ---------------------------------------------------------------- sequences
# A step: {pin value dur pulse}: set pin to value (ramp start), then wait dur ns.
# pulse=1 marks the end of a narrow pulse (its energy is added to the step before).
proc table_steps {c W pw} {
    set ck [dict get $c clock]
    set d [dict get $c data]
    switch [dict get $c type] {
        latch {
            # initial ck=1 d=0 (S=0 at DC)
            set st [list]
            if {[dict get $c data_arc]} {
                lappend st [list $d 1 $W 0] [list $d 0 $W 0]
            }
            lappend st [list $ck 0 $W 0] [list $d 1 $W 0] [list $ck 1 $W 0] [list $ck 0 $W 0] \
                [list $d 0 $W 0] [list $ck 1 $W 0] [list $ck 0 $W 0] [list $ck 1 $W 0] \
                [list $ck 0 $W 0]
            return [list [dict create $ck 1 $d 0] 0 $st]
        }
        plat {
            set st [list]
            if {[dict get $c data_arc]} {
                lappend st [list $d 1 $W 0] [list $d 0 $W 0]
            }
            lappend st [list $ck 0 $W 0] [list $d 1 $W 0] [list $ck 1 $pw 0] [list $ck 0 $W 1] \
                [list $d 0 $W 0] [list $ck 1 $pw 0] [list $ck 0 $W 1] [list $ck 1 $pw 0] \
                [list $ck 0 $W 1]
            return [list [dict create $ck 1 $d 0] 0 $st]
        }
        ff {
            # initial ck=0 d=0, S unknown until the first edge
            set st [list [list $ck 1 $W 0] [list $ck 0 $W 0] [list $d 1 $W 0] [list $ck 1 $W 0] \
                        [list $ck 0 $W 0] [list $d 0 $W 0] [list $ck 1 $W 0] [list $ck 0 $W 0] \
                        [list $ck 1 $W 0] [list $ck 0 $W 0] [list $d 1 $W 0] [list $d 0 $W 0]]
            return [list [dict create $ck 0 $d 0] -1 $st]
        }
    }
}

# timeline: list of events {k t pin from to Sbefore Safter pulse dur}
proc timeline {c init S0 steps T0} {
    set cur $init
    set S $S0
    set t $T0
    set ev {}
    set k 0
    foreach st $steps {
        lassign $st pin v dur pulse
        set prev $cur
        set from [dict get $cur $pin]
        dict set cur $pin $v
        set S1 [next_state $c $prev $cur $S]
        lappend ev [list $k $t $pin $from $v $S $S1 $pulse $dur]
        set S $S1
        set t [expr {$t + $dur}]
        incr k
    }
    return [list $ev $t]
}

# source definitions: for each input pin, initial value and edge list
proc sources_from {c init ev} {
    set src [dict create]
    dict for {p v} $init { dict set src $p [list $v {}] }
    foreach e $ev {
        lassign $e k t pin from to
        set l [dict get $src $pin]
        lset l 1 end+1 [list $t $to]
        dict set src $pin $l
    }
    foreach b [dict get $c data_bar] {
        lassign [dict get $src [dict get $c data]] v0 edges
        set ne {}
        foreach e $edges { lappend ne [list [lindex $e 0] [expr {1-[lindex $e 1]}]] }
        dict set src $b [list [expr {1-$v0}] $ne]
    }
    return $src
}

proc out_level {pol S} { return [expr {$pol ? $S : 1-$S}] }

# ---------------------------------------------------------------- deck
proc deck_header {cell corner c ports pex} {
    lassign [corner_of $c $corner] sec temp vdd K
    set t "* characterization of $cell at $corner (generated by flow/char/char.tcl)\n"
    append t ".lib \"[model_lib]\" $sec\n"
    append t ".include \"$pex\"\n"
    append t ".temp $temp\n"
    append t ".option nomod noinit\n"
    set nets {}
    set tie [expr {[dict exists $c tie] ? [dict get $c tie] : {}}]
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend nets vpwr }
            VGND - VNB { lappend nets 0 }
            default { lappend nets [string tolower $p] }
        }
    }
    append t "xdut $nets $cell\n"
    append t "vdd vpwr 0 $vdd\n"
    set ins [concat [list [dict get $c clock] [dict get $c data]] [dict get $c data_bar]]
    # aux: pins with a waveform of their own in the enable-constraint runs (0 elsewhere)
    if {[dict exists $c aux]} { lappend ins {*}[dict get $c aux] }
    foreach p $ins {
        append t "v_[string tolower $p] [string tolower $p] 0 pwl(0 0 1 0)\n"
    }
    # tied pins are constant PWL sources: the leakage part visits their other value
    dict for {p v} $tie {
        append t "v_[string tolower $p] [string tolower $p] 0 pwl(0 [expr {$v*$vdd}] 1 [expr {$v*$vdd}])\n"
    }
    foreach {o pol} [dict get $c outputs] {
        append t "c_[string tolower $o] [string tolower $o] 0 1f\n"
    }
    set sv "i(vdd)"
    foreach p $ins { append sv " v([string tolower $p]) i(v_[string tolower $p])" }
    foreach {o pol} [dict get $c outputs] { append sv " v([string tolower $o])" }
    return [list $t $sv]
}

proc alter_loads {c val} {
    set t ""
    foreach {o pol} [dict get $c outputs] { append t "alter c_[string tolower $o] = $val\n" }
    return $t
}

proc tstep_for {tstop {lo 0.005} {hi 0.02}} {
    # output step (also the largest time step): fine enough for 50 % interpolation in the
    # tables, coarser in the bisections where only pass/fail matters
    set st [expr {$tstop/2000.0}]
    if {$st < $lo} { set st $lo }
    if {$st > $hi} { set st $hi }
    return $st
}

# step length W (ns) and pulse width of the table runs at one input slew
proc table_window {c corner slew} {
    lassign [corner_of $c $corner] sec temp vdd K
    set tr [expr {$slew/0.6}]
    set cmax [tcl::mathfunc::max {*}[dict get $c load_index]]
    set ts [expr {[dict exists $c table_scale] ? [dict get $c table_scale] : 1}]
    set W [expr {$ts*$K*(0.5 + 20.0*$cmax) + 2.0*$tr}]
    set pw [expr {max([dict get $c pw], $tr)}]
    return [list $W $pw]
}

# a measured table point {delay transition} (s), checked: the output must have crossed 50 %
# after the input did and finished its 20-80 % swing inside the event's window (a failed
# measurement leaves no value or the -1 sentinel; a swing cut by the next event gives a
# transition that is far too long or negative).
# first table point that does not fit its window, or ""
proc table_misfit {c corner r} {
    foreach key [lsort -dictionary [dict keys [dict filter $r key D.*]]] {
        lassign [split $key .] - i k o
        foreach cl [lsort -real [dict keys [dict get $r $key]]] {
            if {[catch {need_delay $c $corner $r $i $k $o $cl} msg]} { return $msg }
        }
    }
    return ""
}

proc need_delay {c corner r i k o cl} {
    set slew [lindex [dict get $c slew_index] $i]
    set v [need $r D.$i.$k.$o $cl]
    lassign $v d sl
    lassign [table_window $c $corner $slew] W pw
    lassign [table_steps $c $W $pw] init S0 steps
    lassign [timeline $c $init $S0 $steps 0.1] ev tend
    set e [lindex $ev $k]
    set win [lindex $e 8]
    if {$k+1 < [llength $ev] && [lindex $ev $k+1 7]} { set win [expr {$win + [lindex $ev $k+1 8]}] }
    set tr [expr {$slew/0.6}]
    if {$d <= 0 || $sl <= 0 || 1e9*($d + $sl) + $tr/2.0 > $win} {
        error "[lindex $e 2] -> $o at slew $slew ns, load $cl F: delay $d s, transition $sl s do not fit the [format %.3f $win] ns window"
    }
    return $v
}

# delay/transition tables, pin power and capacitance
proc deck_tables {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set h [expr {$vdd/2.0}]
    set v20 [expr {0.2*$vdd}]
    set v80 [expr {0.8*$vdd}]
    set t ""
    set si 0
    foreach slew [dict get $c slew_index] {
        set tr [expr {$slew/0.6}]
        lassign [table_window $c $corner $slew] W pw
        lassign [table_steps $c $W $pw] init S0 steps
        lassign [timeline $c $init $S0 $steps 0.1] ev tend
        set src [sources_from $c $init $ev]
        append t "* ---- slew $slew\n" [alter_sources $src $tr $vdd]
        append t "foreach cl [join [lmap x [dict get $c load_index] {format %.4e [expr {$x*1e-12}]}] { }]\n"
        append t [alter_loads $c {$cl}]
        append t "tran [format %.4fp [expr {1000*[tstep_for $tend]}]] [s $tend]\n"
        append t "let clv = \$cl\n"
        # events: windows for energy (merge a pulse end into its start) and charge
        set n [llength $ev]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $ev $i] k tk pin from to Sb Sa pulse dur
            if {$pulse} continue
            set tnext [expr {$tk + $dur}]
            set ewin $tnext
            if {$i+1 < $n && [lindex $ev $i+1 7]} {
                set ewin [expr {$tnext + [lindex $ev $i+1 8]}]
            }
            set switching {}
            if {$Sb >= 0 && $Sb != $Sa} {
                foreach {o pol} [dict get $c outputs] {
                    set dir [expr {[out_level $pol $Sa] ? "rise" : "fall"}]
                    set ol [string tolower $o]
                    set t50 [s [expr {$tk + $tr/2.0}]]
                    # sentinels: a failed meas keeps the vector it finds (need_delay rejects -1)
                    append t "let m_a = -1\nlet m_s = -1\n"
                    append t "meas tran m_a when v($ol)=$h $dir=1 td=[s $tk]\n"
                    if {$dir eq "rise"} {
                        append t "meas tran m_s trig v($ol) val=$v20 rise=1 td=[s $tk] targ v($ol) val=$v80 rise=1 td=[s $tk]\n"
                    } else {
                        append t "meas tran m_s trig v($ol) val=$v80 fall=1 td=[s $tk] targ v($ol) val=$v20 fall=1 td=[s $tk]\n"
                    }
                    append t "let m_d = m_a - $t50\n"
                    append t "echo RES D.$si.$k.$o \$cl \$&m_d \$&m_s\n"
                    lappend switching $o
                }
            }
            if {$Sb < 0} continue
            set nsw [llength $switching]
            append t "meas tran m_e integ i(vdd) from=[s $tk] to=[s $ewin]\n"
            set bl [expr {$ewin - 0.1*$W}]
            append t "meas tran m_b avg i(vdd) from=[s $bl] to=[s $ewin]\n"
            append t "let m_en = (-$vdd*(m_e - m_b*[s [expr {$ewin-$tk}]]) - $nsw*0.5*clv*$vdd*$vdd)*1e12\n"
            append t "echo RES E.$si.$k \$cl \$&m_en\n"
            if {$nsw == 0} {
                append t "meas tran m_q integ i(v_[string tolower $pin]) from=[s $tk] to=[s $tnext]\n"
                append t "let m_c = abs(m_q)/$vdd*1e12\n"
                append t "echo RES C.$si.$k \$cl \$&m_c\n"
                if {$pin eq [dict get $c data]} {
                    # complementary inputs switch with the data pin: their own charge
                    foreach b [dict get $c data_bar] {
                        set bl [string tolower $b]
                        append t "meas tran m_q integ i(v_$bl) from=[s $tk] to=[s $tnext]\n"
                        append t "let m_c = abs(m_q)/$vdd*1e12\n"
                        append t "echo RES C.$si.$k.$b \$cl \$&m_c\n"
                    }
                }
            }
        }
        append t "destroy all\nend\n"
        incr si
    }
    return $t
}

# ---------------------------------------------------------------- leakage
# the leakage model (charlib leak_explore) of a latch, ff or plat cell: every input toggled (the
# clock, the data and the pins the other runs hold tied), data_bar pins complementary, one stored
# bit; a flop's bit is set by a first clock pulse, a latch's by its open clock at t = 0
proc leak_model {c} {
    set ck [dict get $c clock]
    set d [dict get $c data]
    set tie [expr {[dict exists $c tie] ? [dict get $c tie] : {}}]
    set ff [expr {[dict get $c type] eq "ff"}]
    set init [dict merge [dict create $ck [expr {!$ff}] $d 0] $tie]
    set m [dict create pins [dict keys $init] init $init derived {} \
        next [list leak_next $c] outputs [list leak_outputs $c]]
    foreach b [dict get $c data_bar] { dict lappend m derived $b $d }
    if {$ff} {
        dict set m bits {-1}
        dict set m initsteps [list [list $ck 1] [list $ck 0]]
    } else {
        dict set m bits [list [data_in $c $init -1]]
        dict set m initsteps {}
    }
    return $m
}
proc leak_next {c prev cur bits} { return [list [next_state $c $prev $cur [lindex $bits 0]]] }
proc leak_outputs {c cur bits} {
    return [concat {*}[lmap {o pol} [dict get $c outputs] {list $o [out_level $pol [lindex $bits 0]]}]]
}

proc deck_leakage {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    return [leak_deck [leak_model $c] $vdd]
}

# ---------------------------------------------------------------- bisection runs
# edges given as {start_expr value} with start_expr a control-language expression (seconds)
proc alter_expr {pin v0 edges tr vdd tag} {
    set t ""
    set pts [list 0 [expr {$v0*$vdd}]]
    set v $v0
    set i 0
    foreach e $edges {
        lassign $e ex nv
        if {$nv == $v} continue
        append t "let ${tag}_$i = $ex\n"
        append t "let ${tag}_[expr {$i+1}] = ${tag}_$i + [s $tr]\n"
        lappend pts "\$&${tag}_$i" [expr {$v*$vdd}] "\$&${tag}_[expr {$i+1}]" [expr {$nv*$vdd}]
        incr i 2
        set v $nv
    }
    append t "alter @v_[string tolower $pin]\[pwl\] = \[ $pts \]\n"
    return $t
}

# emits: reference run at tv=hi, then n bisection steps; result "RES B.<tag> hi lo ref"
# spec: dict with keys clock {v0 edges} (expressions), data {v0 edges}, trc trd, tend,
#       check (control text computing `pass` from vector tv and ref), refm (text setting ref)
proc emit_bisect {c corner tag b} {
    lassign [corner_of $c $corner] sec temp vdd K
    set ck [dict get $c clock]
    set d [dict get $c data]
    set lo [dict get $b lo]
    set hi [dict get $b hi]
    set n [expr {max(1, int(ceil(log(($hi-$lo)/$::bisect_res)/log(2))))}]
    set tend [dict get $b tend]
    set tran "tran [format %.4fp [expr {1000*[tstep_for $tend $::bisect_step $::bisect_step]}]] [s $tend]\n"
    set alt ""
    lassign [dict get $b clk] v0 edges
    append alt [alter_expr $ck $v0 $edges [dict get $b trc] $vdd pc]
    lassign [dict get $b dat] v0 edges
    append alt [alter_expr $d $v0 $edges [dict get $b trd] $vdd pd]
    foreach db [dict get $c data_bar] {
        set ne [lmap e $edges {list [lindex $e 0] [expr {1-[lindex $e 1]}]}]
        append alt [alter_expr $db [expr {1-$v0}] $ne [dict get $b trd] $vdd pb]
    }
    if {[dict exists $b aux]} {
        lassign [dict get $b aux] pin v0 edges
        append alt [alter_expr $pin $v0 $edges [dict get $b trd] $vdd pa]
    }
    set t "* ---- $tag\n"
    if {[dict exists $b ref]} {
        append t "let tv = [s [expr {[dict exists $b reftv] ? [dict get $b reftv] : $hi}]]\n$alt$tran[dict get $b ref]destroy all\n"
    } elseif {[dict exists $b refcheck]} {
        # no reference delay: ref = 1 if the check passes at the upper bound
        append t "let tv = [s $hi]\n$alt$tran[dict get $b check]let ref = pass\ndestroy all\n"
    } else {
        append t "let ref = 0\n"
    }
    append t "let lo = [s $lo]\nlet hi = [s $hi]\n"
    if {[dict exists $b pretest]} {
        # the lower bound itself may pass (pulse width limited by the ramp)
        append t "let tv = lo\n$alt$tran[dict get $b check]"
        append t "let k = 0\nif pass > 0\nlet hi = lo\nlet k = $n\nend\ndestroy all\n"
    } else {
        append t "let k = 0\n"
    }
    append t "while k < $n\nlet tv = (lo + hi)/2\n$alt$tran[dict get $b check]"
    append t "if pass > 0\nlet hi = tv\nelse\nlet lo = tv\nend\ndestroy all\nlet k = k + 1\nend\n"
    append t "echo RES B.$tag \$&hi \$&lo \$&ref\n"
    return $t
}

# control text: pass=1 if output o (expected final level lv) has crossed 50 % at tchk and
# is at the expected level at tend
proc check_pushout {o lv h tend} {
    set ol [string tolower $o]
    set cmp [expr {$lv ? ">" : "<"}]
    set t "meas tran m_c find v($ol) at=\$&tchk\n"
    append t "meas tran m_f find v($ol) at=[s [expr {$tend - 0.01}]]\n"
    append t "let pass = 0\nif m_c $cmp $h\nif m_f $cmp $h\nlet pass = 1\nend\nend\n"
    return $t
}

# half width of the setup/hold search interval (ns); a result at the bound is an error
proc cons_bound {K sc sd} { return [expr {0.5*$K + 0.5*($sc + $sd)}] }

proc deck_constraints {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set type [dict get $c type]
    set h [expr {$vdd/2.0}]
    lassign [dict get $c outputs] o pol
    set ol [string tolower $o]
    set T0 0.1
    # constraints are measured at cons_load (latch/ff: the second load index), whatever the
    # tables left behind
    set t [alter_loads $c [format %.4e [expr {[dict get $c cons_load]*1e-12}]]]
    foreach pt [cons_points $c $K] {
        lassign $pt ci di trc trd R Wi
        foreach kind {setup hold} {
            foreach dir {rise fall} {
                set tag $kind.$dir.$ci.$di
                # captured bit
                if {$kind eq "setup"} {
                    set cv [expr {$dir eq "rise"}]
                } else {
                    set cv [expr {$dir eq "fall"}]
                }
                set lv [out_level $pol $cv]
                set b [dict create lo [expr {-$R}] hi $R trc $trc trd $trd]
                if {$type eq "ff"} {
                    set Tc [expr {$T0 + 2*$Wi + 2*$trd + $R + 0.5*$K}]
                    set Tc50 [expr {$Tc + $trc/2.0}]
                    set tend [expr {$Tc + $trc + $R + $trd + 1.5*$K}]
                    dict set b clk [list 0 [list [list [s $T0] 1] [list [s [expr {$T0+$Wi}]] 0] [list [s $Tc] 1]]]
                    if {$kind eq "setup"} {
                        dict set b dat [list [expr {1-$cv}] [list [list "[s [expr {$Tc50 - $trd/2.0}]] - tv" $cv]]]
                    } else {
                        set Ta [expr {$T0 + $Wi + $trc + 0.3*$K}]
                        dict set b dat [list [expr {1-$cv}] [list [list [s $Ta] $cv] [list "[s [expr {$Tc50 - $trd/2.0}]] + tv" [expr {1-$cv}]]]]
                    }
                    set launch "let launch = [s $Tc50]\n"
                    dict set b ref "${launch}meas tran m_r when v($ol)=$h [expr {$lv ? "rise" : "fall"}]=1 td=[s $Tc]\nlet ref = m_r - launch\n"
                    dict set b check "${launch}let tchk = launch + 1.1*ref\n[check_pushout $o $lv $h $tend]"
                } else {
                    set pwe [expr {$type eq "plat" ? max([dict get $c pw], $trc) : 0}]
                    set Tf [expr {$T0 + $Wi + $trc + $R + $trd + $pwe + 0.3*$K}]
                    set Tf50 [expr {$Tf + $trc/2.0}]
                    set To [expr {$type eq "plat" ? $Tf - $pwe : $T0 + $Wi}]
                    set To50 [expr {$To + $trc/2.0}]
                    set tend [expr {$Tf + $trc + $R + $trd + 1.5*$K}]
                    # plat hold reference: the data edge starts after the clock edge ends
                    set tvref [expr {$R + $trc + $trd}]
                    if {$type eq "plat" && $kind eq "hold"} {
                        set tend [expr {$Tf + 2*$trc + $R + 2*$trd + 1.5*$K}]
                    }
                    dict set b clk [list 1 [list [list [s $T0] 0] [list [s $To] 1] [list [s $Tf] 0]]]
                    if {$kind eq "setup"} {
                        dict set b dat [list [expr {1-$cv}] [list [list "[s [expr {$Tf50 - $trd/2.0}]] - tv" $cv]]]
                        set launch "let launch = [s $Tf50] - tv\nif launch < [s $To50]\nlet launch = [s $To50]\nend\n"
                        dict set b ref "${launch}meas tran m_r when v($ol)=$h [expr {$lv ? "rise" : "fall"}]=1 td=[s $T0]\nlet ref = m_r - launch\n"
                        dict set b check "${launch}let tchk = launch + 1.1*ref\n[check_pushout $o $lv $h $tend]"
                    } else {
                        dict set b dat [list $cv [list [list "[s [expr {$Tf50 - $trd/2.0}]] + tv" [expr {1-$cv}]]]]
                        set mx [expr {$lv ? "min" : "max"}]
                        set meas "meas tran m_x $mx v($ol) from=[s $To] to=[s $tend]\n"
                        if {$type eq "plat"} {
                            # the outputs of a pulsed latch are its storage nodes, wired to
                            # the data transistors: a D/DB edge moves them even long after
                            # the pulse (charge sharing with the foot node; at ff both data
                            # nfets conduct during slow complementary edges), whatever the
                            # timing. The output must move by less than 10 % of VDD beyond
                            # that move, taken from a run with the data edge starting after
                            # the clock edge has ended (ref: its extreme output level).
                            dict set b ref "${meas}let ref = m_x\n"
                            dict set b reftv $tvref
                            set lim [expr {$lv ? "ref - [format %.6g [expr {0.1*$vdd}]]" : "ref + [format %.6g [expr {0.1*$vdd}]]"}]
                        } else {
                            # output must stay within 10 % of VDD of its held level
                            set lim [expr {$lv ? 0.9*$vdd : 0.1*$vdd}]
                            dict set b refcheck 1
                        }
                        set chk "${meas}let pass = 0\nif m_x [expr {$lv ? ">" : "<"}] $lim\nlet pass = 1\nend\n"
                        dict set b check $chk
                    }
                }
                dict set b tend $tend
                append t [emit_bisect $c $corner $tag $b]
            }
        }
    }
    return $t
}

# the setup/hold grid: {ci di trc trd R Wi} per (clock slew, data slew) of cons_index, with the
# ramp times, the search half-width R and the first CLK high time Wi
proc cons_points {c K} {
    set pts {}
    set ci 0
    foreach sc [dict get $c cons_index] {
        set di 0
        foreach sd [dict get $c cons_index] {
            set trc [expr {$sc/0.6}]
            set trd [expr {$sd/0.6}]
            lappend pts [list $ci $di $trc $trd [cons_bound $K $sc $sd] [expr {1.0*$K + 1.5*max($trc, $trd)}]]
            incr di
        }
        incr ci
    }
    return $pts
}

# Setup/hold of an enable pin (c's data pin, e.g. DE) of a flip-flop whose data pin is the aux
# pin (e.g. D): an enable edge shows only when D differs from Q, so D starts at q0 (loaded by a
# first CLK edge with the enable high) and turns to 1-q0 while CLK is low, before the tested
# edge. Per kind and direction, both q0 are run (tags ...q0):
#   setup rise: enable falls with D, rises tv before CLK    -> D captured (push-out <= 10 %)
#   setup fall: enable falls tv before CLK                  -> Q kept
#   hold rise:  enable falls with D, rises tv after CLK     -> Q kept
#   hold fall:  enable falls tv after CLK                   -> D captured (push-out <= 10 %)
# Kept: Q stays within 10 % of VDD of q0 from the CLK edge to the end (and does so with tv at
# the far bound, else the run is an error). The Liberty takes the larger value of the two q0.
proc deck_enable {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set h [expr {$vdd/2.0}]
    lassign [dict get $c outputs] o pol
    set ol [string tolower $o]
    set aux [lindex [dict get $c aux] 0]
    set T0 0.1
    set t [alter_loads $c [format %.4e [expr {[dict get $c cons_load]*1e-12}]]]
    foreach pt [cons_points $c $K] {
        lassign $pt ci di trc trd R Wi
        set Tc [expr {$T0 + 2*$Wi + 2*$trd + $R + 0.5*$K}]
        set Tc50 [expr {$Tc + $trc/2.0}]
        set tend [expr {$Tc + $trc + $R + $trd + 1.5*$K}]
        set Ta [expr {$T0 + $Wi + $trc + 0.3*$K}]
        set edge_at [s [expr {$Tc50 - $trd/2.0}]]
        foreach kind {setup hold} {
            set sign [expr {$kind eq "setup" ? "-" : "+"}]
            foreach dir {rise fall} {
                set capture [expr {($kind eq "setup") == ($dir eq "rise")}]
                foreach q0 {0 1} {
                    set b [dict create lo [expr {-$R}] hi $R trc $trc trd $trd tend $tend]
                    dict set b clk [list 0 [list [list [s $T0] 1] [list [s [expr {$T0+$Wi}]] 0] [list [s $Tc] 1]]]
                    dict set b aux [list $aux $q0 [list [list [s $Ta] [expr {1-$q0}]]]]
                    set tested [list "$edge_at $sign tv" [expr {$dir eq "rise"}]]
                    if {$dir eq "rise"} {
                        dict set b dat [list 1 [list [list [s $Ta] 0] $tested]]
                    } else {
                        dict set b dat [list 1 [list $tested]]
                    }
                    if {$capture} {
                        set lv [out_level $pol [expr {1-$q0}]]
                        set launch "let launch = [s $Tc50]\n"
                        dict set b ref "${launch}meas tran m_r when v($ol)=$h [expr {$lv ? "rise" : "fall"}]=1 td=[s $Tc]\nlet ref = m_r - launch\n"
                        dict set b check "${launch}let tchk = launch + 1.1*ref\n[check_pushout $o $lv $h $tend]"
                    } else {
                        set lv [out_level $pol $q0]
                        set mx [expr {$lv ? "min" : "max"}]
                        set lim [expr {$lv ? 0.9*$vdd : 0.1*$vdd}]
                        dict set b refcheck 1
                        dict set b check "meas tran m_x $mx v($ol) from=[s $Tc] to=[s $tend]\nlet pass = 0\nif m_x [expr {$lv ? ">" : "<"}] $lim\nlet pass = 1\nend\n"
                    }
                    append t [emit_bisect $c $corner $kind.$dir.$ci.$di.$q0 $b]
                }
            }
        }
    }
    return $t
}

# the enable runs' results as the constraint keys B.<kind>.<dir>.<ci>.<di> {hi lo ref}: the
# larger (later-passing) of the two q0 runs; a keep run that fails at the far bound is an error
proc enable_merge {r} {
    set out [dict create]
    dict for {key v} $r {
        if {![regexp {^B\.(setup|hold)\.(rise|fall)\.(\d+)\.(\d+)\.([01])$} $key -> kind dir a b q0]} continue
        lassign [need $r $key] hi lo ref
        if {($kind eq "setup") != ($dir eq "rise") && $ref == 0} {
            error "enable $kind $dir ($a,$b) q0=$q0: Q is not kept even with the enable edge at the far bound"
        }
        set k B.$kind.$dir.$a.$b
        if {![dict exists $out $k] || $hi > [lindex [dict get $out $k] 0]} {
            dict set out $k [list $hi $lo $ref]
        }
    }
    return $out
}

proc deck_mpw {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set type [dict get $c type]
    set h [expr {$vdd/2.0}]
    lassign [dict get $c outputs] o pol
    set ol [string tolower $o]
    set lv [out_level $pol 1]
    set odir [expr {$lv ? "rise" : "fall"}]
    set T0 0.1
    set trd [expr {0.05/0.6}]
    set t [alter_loads $c [format %.4e [expr {[dict get $c cons_load]*1e-12}]]]
    set kinds [expr {$type eq "ff" ? {high low} : {high}}]
    set ci 0
    foreach sc [dict get $c mpw_index] {
        set trc [expr {$sc/0.6}]
        set Wi [expr {1.0*$K + 1.5*$trc}]
        set Rw [expr {$trc + 1.5*$K + 0.5*[dict get $c time_scale]}]
        foreach kind $kinds {
            set b [dict create lo [expr {$trc + 0.001}] hi $Rw trc $trc trd $trd pretest 1]
            if {$type ne "ff"} {
                set Tp [expr {$T0 + $Wi + $trd + 0.2*$K}]
                set tend [expr {$Tp + $trc + $Rw + 1.5*$K}]
                dict set b clk [list 1 [list [list [s $T0] 0] [list [s $Tp] 1] [list "[s $Tp] + tv" 0]]]
                dict set b dat [list 0 [list [list [s [expr {$T0 + $trc + 0.2*$K}]] 1]]]
                set launch "let launch = [s [expr {$Tp + $trc/2.0}]]\n"
            } elseif {$kind eq "high"} {
                set Tp [expr {$T0 + $Wi + $trc + $trd + 0.5*$K}]
                set tend [expr {$Tp + $trc + $Rw + 1.5*$K}]
                dict set b clk [list 0 [list [list [s $T0] 1] [list [s [expr {$T0+$Wi}]] 0] [list [s $Tp] 1] [list "[s $Tp] + tv" 0]]]
                dict set b dat [list 0 [list [list [s [expr {$T0 + $Wi + $trc + 0.2*$K}]] 1]]]
                set launch "let launch = [s [expr {$Tp + $trc/2.0}]]\n"
            } else {
                set Tp [expr {$T0 + $Wi + $trd + 0.2*$K}]
                set tend [expr {$Tp + $trc + $Rw + 1.5*$K}]
                dict set b clk [list 0 [list [list [s $T0] 1] [list [s $Tp] 0] [list "[s $Tp] + tv" 1]]]
                dict set b dat [list 0 [list [list [s [expr {$T0 + $trc + 0.2*$K}]] 1]]]
                set launch "let launch = [s [expr {$Tp + $trc/2.0}]] + tv\n"
            }
            dict set b tend $tend
            dict set b ref "${launch}meas tran m_r when v($ol)=$h $odir=1 td=[s $Tp]\nlet ref = m_r - launch\n"
            dict set b check "${launch}let tchk = launch + 1.1*ref\n[check_pushout $o $lv $h $tend]"
            append t [emit_bisect $c $corner mpw.$kind.$ci $b]
        }
        incr ci
    }
    return $t
}

# input capacitance of the data pin with the clock idle (low), so the stored value and the
# outputs never move: charge drawn on a rising and a falling edge (slew index 2, like the
# data pin of the main run). Used for the pins the main run holds tied.
proc deck_pincap {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set ck [dict get $c clock]
    set d [dict get $c data]
    set tr [expr {[lindex [dict get $c slew_index] 1]/0.6}]
    set W [expr {1.0*$K + 2.0*$tr}]
    set src [dict create $ck [list 0 {}] $d [list 0 [list [list 0.1 1] [list [expr {0.1+$W}] 0]]]]
    set t "* ---- pincap\n[alter_sources $src $tr $vdd]"
    append t "tran [format %.4fp [expr {1000*[tstep_for [expr {0.1+2*$W}]]}]] [s [expr {0.1+2*$W}]]\n"
    foreach dir {rise fall} t0 [list 0.1 [expr {0.1+$W}]] {
        append t "meas tran m_q integ i(v_[string tolower $d]) from=[s $t0] to=[s [expr {$t0+$W}]]\n"
        append t "let m_c = abs(m_q)/$vdd*1e12\necho RES P.$dir \$&m_c\n"
    }
    append t "destroy all\n"
    return $t
}

proc write_deck {cell corner c ports pex path {parts {tables constraints mpw leakage}}} {
    lassign [deck_header $cell $corner $c $ports $pex] head save
    set t $head
    append t ".control\nset noaskquit\nsetplot const\n"
    foreach v {lo hi tv k ref pass launch tchk} { append t "let $v = 0\n" }
    append t "save $save\n"
    foreach p $parts { append t [deck_$p $c $corner] }
    append t "echo RES DONE 1\nquit\n.endc\n.end\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
}

# ---------------------------------------------------------------- results
proc collect {log} {
    set f [open $log r]; set text [read $f]; close $f
    set r [dict create]
    foreach line [split $text \n] {
        if {![string match "RES *" $line]} continue
        set key [lindex $line 1]
        set vals [lrange $line 2 end]
        if {[regexp {^[DEC]\.} $key]} {
            # first value is the load in F (as ngspice wrote it)
            set cl [lindex $vals 0]
            dict set r $key [format %.4e $cl] [lrange $vals 1 end]
        } else {
            dict set r $key $vals
        }
    }
    if {![dict exists $r DONE]} { error "ngspice did not finish, see $log" }
    return $r
}

proc table2 {name i1 i2 rows {ind "            "}} {
    set t "$ind$name {\n"
    append t "$ind    index_1(\"[join [lmap x $i1 {fmt $x}] {, }]\");\n"
    if {$i2 ne ""} { append t "$ind    index_2(\"[join [lmap x $i2 {fmt6 $x}] {, }]\");\n" }
    set rl [lmap row $rows {format {"%s"} [join $row {, }]}]
    append t "$ind    values([join $rl ", \\\n$ind        "]);\n$ind}\n"
    return $t
}

# setup/hold timing groups of one data-like pin from bisection results r (swap: rise and fall
# exchanged, for a complementary input measured with its pair); related to ck (default: the
# clock of c)
proc constraint_groups {c r type K edge swap {ck ""}} {
    if {$ck eq ""} { set ck [dict get $c clock] }
    set nc [llength [dict get $c cons_index]]
    set t ""
    foreach kind {setup hold} {
        append t "            timing () {\n                related_pin : \"$ck\";\n                timing_type : \"${kind}_$edge\";\n"
        append t "                violation_delay_degrade_pct : 10.0;\n"
        foreach dir {rise fall} {
            set rows {}
            for {set a 0} {$a < $nc} {incr a} {
                set row {}
                for {set b 0} {$b < $nc} {incr b} {
                    set mdir [expr {$swap ? [dict get {rise fall fall rise} $dir] : $dir}]
                    lassign [need $r B.$kind.$mdir.$a.$b] hi lo ref
                    set v [expr {$hi*1e9}]
                    set R [cons_bound $K [lindex [dict get $c cons_index] $a] [lindex [dict get $c cons_index] $b]]
                    if {$kind eq "hold" && $type eq "latch" && $ref == 0} {
                        error "hold $mdir ($a,$b): the output moves by 10 % of VDD or more even when the data changes $R ns after the clock edge: a data feedthrough glitch of the closed cell at this load, not a hold time"
                    }
                    if {abs($v - $R) < 2*$::bisect_res || abs($v + $R) < 2*$::bisect_res} {
                        error "$kind $mdir ($a,$b) = $v ns sits at the bisection bound $R"
                    }
                    lappend row [fmt $v]
                }
                lappend rows $row
            }
            set ci [dict get $c cons_index]
            append t [table2 "${dir}_constraint (\"vio_${nc}_${nc}\")" $ci $ci $rows "                "]
        }
        append t "            }\n"
    }
    return $t
}

# capacitance attributes of an input pin from its rise and fall values (pF)
proc cap_lines {cr cf} {
    set t "            capacitance : [fmt6 [expr {($cr+$cf)/2.0}]];\n"
    append t "            rise_capacitance : [fmt6 $cr];\n            fall_capacitance : [fmt6 $cf];\n"
    return $t
}

proc liberty {cell corner c r area ports {sides {}}} {
    lassign [corner_of $c $corner] sec temp vdd K
    set type [dict get $c type]
    set ck [dict get $c clock]
    set d [dict get $c data]
    set si [dict get $c slew_index]
    set li [dict get $c load_index]
    set ns [llength $si]
    set nl [llength $li]
    set nc [llength [dict get $c cons_index]]
    set nm [llength [dict get $c mpw_index]]
    set lib "${cell}__$corner"
    # events of one table run (same structure at every slew)
    lassign [table_steps $c 1 1] init S0 steps
    lassign [timeline $c $init $S0 $steps 0.1] ev tend
    # arcs: first event per (pin, output, output dir); pin power: first no-switch event per (pin, dir)
    set arcs [dict create]
    set ppow [dict create]
    foreach e $ev {
        lassign $e k tk pin from to Sb Sa pulse
        if {$pulse || $Sb < 0} continue
        if {$Sb != $Sa} {
            foreach {o pol} [dict get $c outputs] {
                set od [expr {[out_level $pol $Sa] ? "rise" : "fall"}]
                if {![dict exists $arcs $pin $o $od]} { dict set arcs $pin $o $od $k }
            }
        } else {
            set id [expr {$to ? "rise" : "fall"}]
            if {![dict exists $ppow $pin $id]} { dict set ppow $pin $id $k }
        }
    }
    set cons {}
    foreach x $li { lappend cons [format %.4e [expr {$x*1e-12}]] }

    set t "/* $cell at $corner: generated by flow/char/char.tcl from the Magic-extracted netlist with\n"
    append t "   parasitics, ngspice, [file tail [file dirname [file dirname [model_lib]]]]/ngspice/sky130.lib.spice section $sec."
    if {$type eq "plat"} {
        # largest output move caused by a D/DB edge long after the pulse (hold reference runs)
        set fm 0.0
        lassign [dict get $c outputs] o0_ pol0_
        dict for {key v} [dict filter $r key B.hold.*] {
            set cv [expr {[lindex [split $key .] 2] eq "fall"}]
            set ref [lindex [need $r $key] 2]
            set mv [expr {[out_level $pol0_ $cv] ? $vdd - $ref : $ref}]
            if {$mv > $fm} { set fm $mv }
        }
        append t "\n   Pulsed latch: setup/hold to the falling edge of $ck at $d/[join [dict get $c data_bar] /] switched together,\n"
        append t "   [format %.1f [expr {1000*[dict get $c cons_load]}]] fF load; a data edge long after the pulse moves $o0_ by up to\n"
        append t "   [format %.1f [expr {100*$fm/$vdd}]] % of VDD (feedthrough); hold allows 10 % of VDD beyond that move."
    }
    append t " */\n"
    append t "library (\"$lib\") {\n"
    append t "    delay_model : \"table_lookup\";\n"
    append t "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append t "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n"
    append t "    capacitive_load_unit(1.0000000000, \"pf\");\n"
    append t "    default_operating_conditions : \"$corner\";\n"
    append t "    operating_conditions (\"$corner\") {\n        voltage : [format %.2f $vdd];\n        process : 1.0;\n        temperature : $temp;\n        tree_type : \"balanced_tree\";\n    }\n"
    append t "    nom_process : 1.0;\n    nom_temperature : $temp;\n    nom_voltage : [format %.2f $vdd];\n"
    foreach x {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} {
        append t "    $x : 50.0;\n"
    }
    foreach x {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} { append t "    $x : 20.0;\n" }
    foreach x {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} { append t "    $x : 80.0;\n" }
    append t "    slew_derate_from_library : 1.0;\n"
    append t "    default_max_transition : 1.5;\n    default_fanout_load : 1.0;\n"
    append t "    default_cell_leakage_power : 0.0;\n    default_inout_pin_cap : 0.0;\n    default_input_pin_cap : 0.0;\n    default_output_pin_cap : 0.0;\n    default_leakage_power_density : 0.0;\n"
    append t "    voltage_map(\"VPWR\", [format %.2f $vdd]);\n    voltage_map(\"VPB\", [format %.2f $vdd]);\n    voltage_map(\"VGND\", 0.0);\n    voltage_map(\"VNB\", 0.0);\n"
    append t "    lu_table_template (\"del_${ns}_${nl}\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n"
    append t "        index_1(\"[join [lmap x [lseq 1 $ns] {format %d $x}] {, }]\");\n        index_2(\"[join [lmap x [lseq 1 $nl] {format %d $x}] {, }]\");\n    }\n"
    append t "    power_lut_template (\"pwr_${ns}_${nl}\") {\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n"
    append t "        index_1(\"[join [lmap x [lseq 1 $ns] {format %d $x}] {, }]\");\n        index_2(\"[join [lmap x [lseq 1 $nl] {format %d $x}] {, }]\");\n    }\n"
    append t "    power_lut_template (\"pwr_in_${ns}\") {\n        variable_1 : \"input_transition_time\";\n        index_1(\"[join [lmap x [lseq 1 $ns] {format %d $x}] {, }]\");\n    }\n"
    append t "    lu_table_template (\"vio_${nc}_${nc}\") {\n        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n"
    append t "        index_1(\"[join [lmap x [lseq 1 $nc] {format %d $x}] {, }]\");\n        index_2(\"[join [lmap x [lseq 1 $nc] {format %d $x}] {, }]\");\n    }\n"
    append t "    lu_table_template (\"mpw_${nm}\") {\n        variable_1 : \"related_pin_transition\";\n        index_1(\"[join [lmap x [lseq 1 $nm] {format %d $x}] {, }]\");\n    }\n"
    append t "    cell (\"$cell\") {\n"
    append t "        area : [format %.4f $area];\n"
    append t [leak_groups [leak_values [leak_model $c] $r $vdd]]
    lassign [dict get $c outputs] o0 pol0
    # pg pins
    append t "        pg_pin (\"VGND\") {\n            pg_type : \"primary_ground\";\n            voltage_name : \"VGND\";\n        }\n"
    append t "        pg_pin (\"VNB\") {\n            pg_type : \"pwell\";\n            physical_connection : \"device_layer\";\n            voltage_name : \"VNB\";\n        }\n"
    append t "        pg_pin (\"VPB\") {\n            pg_type : \"nwell\";\n            physical_connection : \"device_layer\";\n            voltage_name : \"VPB\";\n        }\n"
    append t "        pg_pin (\"VPWR\") {\n            pg_type : \"primary_power\";\n            voltage_name : \"VPWR\";\n        }\n"
    # state group
    # the stored function: the data pin, or the spec's `next` (the mux of a scan or enable
    # cell, whose other inputs were tied during the runs)
    set fn [expr {[dict exists $c next] ? [dict get $c next] : $d}]
    if {$type eq "ff"} {
        append t "        ff (\"IQ\", \"IQ_N\") {\n            clocked_on : \"$ck\";\n            next_state : \"$fn\";\n        }\n"
    } else {
        append t "        latch (\"IQ\", \"IQ_N\") {\n            enable : \"$ck\";\n            data_in : \"$fn\";\n        }\n"
    }
    set edge [expr {$type eq "ff" ? "rising" : "falling"}]
    # input pins
    set inputs [concat [list $ck $d] [dict get $c data_bar]]
    if {[dict exists $c tie]} { lappend inputs {*}[dict keys [dict get $c tie]] }
    foreach pin [lsort $inputs] {
        append t "        pin (\"$pin\") {\n            direction : \"input\";\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        if {$pin eq $ck} { append t "            clock : \"true\";\n" }
        if {[dict exists $ppow $pin]} {
            set cr [lindex [need $r C.1.[dict get $ppow $pin rise] [lindex $cons 0]] 0]
            set cf [lindex [need $r C.1.[dict get $ppow $pin fall] [lindex $cons 0]] 0]
            append t [cap_lines $cr $cf]
            append t "            internal_power () {\n"
            foreach dir {rise fall} {
                set row {}
                for {set i 0} {$i < $ns} {incr i} {
                    lappend row [fmt [lindex [need $r E.$i.[dict get $ppow $pin $dir] [lindex $cons 0]] 0]]
                }
                append t [table2 "${dir}_power (\"pwr_in_${ns}\")" $si "" [list $row] "                "]
            }
            append t "            }\n"
        } elseif {$pin in [dict get $c data_bar] && [dict exists $ppow $d]} {
            # a complementary input rises when the data pin falls; its event energy is reported
            # on the data pin
            set cr [lindex [need $r C.1.[dict get $ppow $d fall].$pin [lindex $cons 0]] 0]
            set cf [lindex [need $r C.1.[dict get $ppow $d rise].$pin [lindex $cons 0]] 0]
            append t [cap_lines $cr $cf]
        } elseif {[dict exists $sides $pin P.rise]} {
            set cr [lindex [need [dict get $sides $pin] P.rise] 0]
            set cf [lindex [need [dict get $sides $pin] P.fall] 0]
            append t [cap_lines $cr $cf]
        } else {
            append t "            capacitance : 0.000000;\n"
        }
        append t "            max_transition : 1.5;\n"
        if {$pin eq $d || $pin in [dict get $c data_bar]} {
            # complementary inputs get the data pin's constraints, rise and fall exchanged
            # (they were measured with the pair switching together)
            append t [constraint_groups $c $r $type $K $edge [expr {$pin ne $d}]]
        } elseif {[dict exists $sides $pin B.setup.rise.0.0]} {
            append t [constraint_groups $c [dict get $sides $pin] $type $K $edge 0]
        }
        if {$pin eq $ck} {
            set kinds [expr {$type eq "ff" ? {high low} : {high}}]
            append t "            timing () {\n                related_pin : \"$ck\";\n                timing_type : \"min_pulse_width\";\n"
            foreach kind $kinds {
                set row {}
                for {set a 0} {$a < $nm} {incr a} {
                    lassign [need $r B.mpw.$kind.$a] hi lo
                    lappend row [fmt [expr {$hi*1e9}]]
                }
                set nm_ [expr {$kind eq "high" ? "rise_constraint" : "fall_constraint"}]
                append t [table2 "$nm_ (\"mpw_${nm}\")" [dict get $c mpw_index] "" [list $row] "                "]
            }
            append t "            }\n"
        }
        append t "        }\n"
    }
    # outputs
    foreach {o pol} [dict get $c outputs] {
        append t "        pin (\"$o\") {\n            direction : \"output\";\n"
        append t "            function : \"[expr {$pol ? "IQ" : "IQ_N"}]\";\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append t "            max_capacitance : [fmt6 [lindex $li end]];\n"
        foreach pin [list $ck $d] {
            if {![dict exists $arcs $pin $o]} continue
            # internal power (whole event) is reported on the first output only
            if {$o eq $o0} {
                if 1 {
                    append t "            internal_power () {\n                related_pin : \"$pin\";\n"
                    foreach od {rise fall} {
                        set k [dict get $arcs $pin $o $od]
                        set rows {}
                        for {set i 0} {$i < $ns} {incr i} {
                            lappend rows [lmap cl $cons {fmt [lindex [need $r E.$i.$k $cl] 0]}]
                        }
                        append t [table2 "${od}_power (\"pwr_${ns}_${nl}\")" $si $li $rows "                "]
                    }
                    append t "            }\n"
                }
            }
            append t "            timing () {\n                related_pin : \"$pin\";\n"
            if {$pin eq $ck} {
                append t "                timing_type : \"rising_edge\";\n                timing_sense : \"non_unate\";\n"
            } else {
                append t "                timing_type : \"combinational\";\n"
                append t "                timing_sense : \"[expr {$pol ? "positive_unate" : "negative_unate"}]\";\n"
            }
            foreach od {rise fall} {
                set k [dict get $arcs $pin $o $od]
                foreach {what idx} [list cell_$od 0 ${od}_transition 1] {
                    set rows {}
                    for {set i 0} {$i < $ns} {incr i} {
                        lappend rows [lmap cl $cons {fmt [expr {1e9*[lindex [need_delay $c $corner $r $i $k $o $cl] $idx]}]}]
                    }
                    append t [table2 "$what (\"del_${ns}_${nl}\")" $si $li $rows "                "]
                }
            }
            append t "            }\n"
        }
        append t "        }\n"
    }
    append t "    }\n}\n"
    return $t
}

# Pins the main run holds tied (scan SI/SE, enable DE): each gets its own ngspice session in
# which it is the data pin and the others are tied, giving its input capacitance and, for pins
# named in the spec's `side` {pin {tie ...} ...}, setup/hold by the main run's bisection and
# criteria (e.g. SI with SE = 1; SE with D = 0, SI = 1, so that SE selects the captured bit).
# Returns pin -> results. The main run's numbers are untouched.
proc side_runs {cell corner c ports pex dir} {
    set sides [dict create]
    set tie [expr {[dict exists $c tie] ? [dict get $c tie] : {}}]
    set side [expr {[dict exists $c side] ? [dict get $c side] : {}}]
    foreach pin [lsort [dict keys $tie]] {
        set c2 $c
        dict set c2 data $pin
        dict set c2 data_bar {}
        set parts {pincap}
        if {[dict exists $side $pin]} {
            dict set c2 tie [dict get $side $pin]
            lappend parts constraints
        } else {
            set t2 [dict remove $tie $pin]
            dict set t2 [dict get $c data] 0
            dict set c2 tie $t2
        }
        if {[dict exists $c enable] && [lindex [dict get $c enable] 0] eq $pin} {
            # an enable pin over the data pin: its constraints by deck_enable (aux = data pin)
            set dpin [dict get $c data]
            dict set c2 tie [dict remove [dict get $c2 tie] $dpin]
            dict set c2 aux [list $dpin]
            lappend parts enable
        }
        write_deck $cell $corner $c2 $ports $pex [file join $dir side_$pin.sp] $parts
        run_ngspice $dir side_$pin.sp side_$pin.log
        set res [collect [file join $dir side_$pin.log]]
        if {"enable" in $parts} { set res [dict merge $res [enable_merge $res]] }
        dict set sides $pin $res
    }
    return $sides
}

proc lseq {a b} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $i }; return $l }

proc characterize {cell corner out {parts {tables constraints mpw leakage}}} {
    if {![dict exists $::char_corners $corner]} { error "unknown corner $corner" }
    set spec [read_spec $cell]
    set c [char_settings $spec $corner]
    set pex [pex_file $cell]
    if {![file exists $pex]} { error "no extracted netlist $pex" }
    set ports [subckt_ports $pex $cell]
    set dir [expr {[info exists ::env(CHAR_WORK)] ? [file join $::env(CHAR_WORK) $corner] : [file join $::repo_dir build char $cell $corner]}]
    file mkdir $dir
    write_deck $cell $corner $c $ports $pex [file join $dir char.sp] $parts
    set t0 [clock milliseconds]
    run_ngspice $dir char.sp char.log
    set r [collect [file join $dir char.log]]
    # the table windows assume a kit-like drive (20 ns/pF x K): a weaker output gets its table
    # runs repeated with the windows doubled until every point fits (deterministic)
    if {"tables" in $parts} {
        set ts 1
        while {[set bad [table_misfit $c $corner $r]] ne ""} {
            if {$ts >= 16} { error "$bad (table windows x$ts)" }
            set ts [expr {2*$ts}]
            puts "char $cell $corner: $bad: table windows x$ts"
            dict set c table_scale $ts
            write_deck $cell $corner $c $ports $pex [file join $dir tables$ts.sp] {tables}
            run_ngspice $dir tables$ts.sp tables$ts.log
            set r2 [collect [file join $dir tables$ts.log]]
            dict for {key v} $r {
                if {[regexp {^[DEC]\.} $key]} { dict unset r $key }
            }
            dict for {key v} $r2 {
                if {[regexp {^[DEC]\.} $key]} { dict set r $key $v }
            }
        }
    }
    set sides [side_runs $cell $corner $c $ports $pex $dir]
    set lib [liberty $cell $corner $c $r [cell_area $cell] $ports $sides]
    set f [open $out w]; puts -nonewline $f $lib; close $f
    write_record [file rootname $out].res "$cell $corner: ngspice results of flow/char (deck digest, RES lines per session)"
    puts "char $cell $corner: [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s -> $out"
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/char/char.tcl <cell> <corner> <outfile.lib>"
        exit 2
    }
    # pulse generators and the sub shift register: flow/char/pulse_char.tcl
    set ctype [dict get [char_settings [read_spec [lindex $argv 0]] [lindex $argv 1]] type]
    if {$ctype in {pulse sub}} {
        source [file join $::char_dir pulse_char.tcl]
        pulse_characterize {*}$argv
        exit 0
    }
    characterize {*}$argv
}
