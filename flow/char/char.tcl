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
#   data_arc    1: also characterize the transparent data->output arc while the clock is high
#               (default 1 for latch and plat: a data edge that arrives during the pulse
#               passes to the outputs, and STA must see that path to borrow time)
#   pulse_width plat only: 50 %-50 % width (ns) of the clock pulse used for the delay tables
#               and the setup/hold runs, scalar or dict {tt .. ss .. ff ..}. It is widened to
#               the full ramp time at slow input slews. (default 0.5)
#   slew_index load_index cons_clock_index cons_data_index mpw_index   override the table
#               indices (ns, pF); plat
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
    if {[dict exists $c arcs_only]} {
        # the transparent arc alone: the data pin toggles while the clock is held high
        return [list [dict create $ck 1 $d 0] 0 [list [list $d 1 $W 0] [list $d 0 $W 0]]]
    }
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
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend nets vpwr }
            VGND - VNB { lappend nets 0 }
            default { lappend nets [string tolower $p] }
        }
    }
    append t "xdut $nets $cell\n"
    append t "vdd vpwr 0 $vdd\n"
    # every input is a PWL source (a tied one held constant by tie_alters), so one session can
    # run the setup/hold of several pins with different ties (flow/char/midpoint.tcl)
    set ins [input_pins $c]
    foreach p $ins {
        append t "v_[string tolower $p] [string tolower $p] 0 pwl(0 0 1 0)\n"
    }
    foreach {o pol} [dict get $c outputs] {
        append t "c_[string tolower $o] [string tolower $o] 0 1f\n"
    }
    set sv "i(vdd)"
    foreach p $ins { append sv " v([string tolower $p]) i(v_[string tolower $p])" }
    foreach {o pol} [dict get $c outputs] { append sv " v([string tolower $o])" }
    return [list $t $sv]
}

# the cell's inputs: clock, data, complementary data, aux (a pin with a waveform of its own in
# the enable-constraint runs) and the tied pins
proc input_pins {c} {
    set ins [concat [list [dict get $c clock] [dict get $c data]] [dict get $c data_bar]]
    if {[dict exists $c aux]} { lappend ins {*}[dict get $c aux] }
    if {[dict exists $c tie]} { lappend ins {*}[dict keys [dict get $c tie]] }
    return $ins
}

# control text holding every tied pin at its value
proc tie_alters {c vdd} {
    set t ""
    if {[dict exists $c tie]} {
        dict for {p v} [dict get $c tie] {
            append t "alter @v_[string tolower $p]\[pwl\] = \[ 0 [expr {$v*$vdd}] 1 [expr {$v*$vdd}] \]\n"
        }
    }
    return $t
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
# after the input edge began and finished its 20-80 % swing inside the event's window (a failed
# measurement leaves no value or the -1 sentinel; a swing cut by the next event gives a
# transition that is far too long or negative).
# first table point that does not fit its window, or ""
proc table_misfit {c corner r} {
    foreach key [lsort -dictionary [dict keys [dict filter $r key E.*]]] {
        foreach cl [lsort -real [dict keys [dict get $r $key]]] {
            if {[set bad [unsettled_energy $r $key $cl]] ne ""} { return $bad }
        }
    }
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
    # a slow input edge can switch a fast output before the input reaches 50 % (sspl_1's D -> QB
    # at ff with a 1.5 ns slew: -62 ps): a negative delay is kept as measured (as the kit's
    # tables have them); only an output that crossed before the input edge began is a misfit
    if {1e9*$d + $tr/2.0 <= 0 || $sl <= 0 || 1e9*($d + $sl) + $tr/2.0 > $win} {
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
            append t [event_energy $tk $ewin [expr {0.1*$W}] $vdd "$nsw*0.5*clv*$vdd*$vdd" E.$si.$k]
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

# control text: supply energy (pJ) of an event in [a, b] less the leakage (the average supply
# current of the window's last stretch `tail`) and less `sub` (J, the loads' C*V^2/2); echoed
# with the same energy taken with the stretch before the last as the leakage, which must agree
# (unsettled_energy): a window that ends while the cell is still switching is too short
proc event_energy {a b tail vdd sub key} {
    set t "meas tran m_e integ i(vdd) from=[s $a] to=[s $b]\n"
    append t "meas tran m_b avg i(vdd) from=[s [expr {$b - $tail}]] to=[s $b]\n"
    append t "meas tran m_b2 avg i(vdd) from=[s [expr {$b - 2*$tail}]] to=[s [expr {$b - $tail}]]\n"
    append t "let m_en = (-$vdd*(m_e - m_b*[s [expr {$b-$a}]]) - $sub)*1e12\n"
    append t "let m_en2 = (-$vdd*(m_e - m_b2*[s [expr {$b-$a}]]) - $sub)*1e12\n"
    return "${t}echo RES $key \$cl \$&m_en \$&m_en2\n"
}

# "" when the event energy of key at load cl is settled (the two leakage stretches give energies
# within 1 % or 1 fJ), else the reason
proc unsettled_energy {r key cl} {
    lassign [need $r $key $cl] en en2
    if {abs($en - $en2) > max(0.01*abs($en), 0.001)} {
        return "$key at load $cl F: energy [format %.4f $en] pJ, [format %.4f $en2] pJ with the earlier leakage stretch: the cell is still switching at the end of the window"
    }
    return ""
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
    if {[dict exists $b clkpulse]} {
        append alt [dict get $b clkpulse]
    } else {
        lassign [dict get $b clk] v0 edges
        append alt [alter_expr $ck $v0 $edges [dict get $b trc] $vdd pc]
    }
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
        if {[dict exists $b ref2]} {
            lassign [dict get $b ref2] tv2 ref2
            append t "let tv = [s $tv2]\n$alt$tran${ref2}destroy all\n"
        }
    } elseif {[dict exists $b refcheck]} {
        # no reference delay: ref = 1 if the check passes at the upper bound
        append t "let tv = [s $hi]\n$alt$tran[dict get $b check]let ref = pass\ndestroy all\n"
    } else {
        append t "let ref = 0\n"
    }
    append t "let lo = [s $lo]\nlet hi = [s $hi]\n"
    append t "let k = 0\n"
    if {[dict exists $b pretest]} {
        # the lower bound itself may pass (a pulse width too small to matter)
        append t "let tv = lo\n$alt$tran[dict get $b check]"
        append t "if pass > 0\nlet hi = lo\nlet k = $n\nend\ndestroy all\n"
    }
    set bisect "while k < $n\nlet tv = (lo + hi)/2\n$alt$tran[dict get $b check]"
    append bisect "if pass > 0\nlet hi = tv\nelse\nlet lo = tv\nend\ndestroy all\nlet k = k + 1\nend\n"
    append t $bisect
    # a bisection trusts that every tv above a passing one passes; near the boundary a cell's
    # pass/fail can alternate in islands a few ps wide, over a band up to 40 ps (ppcff_1 hold at
    # ss: islands 2.5 to 5 ps wide; c2latch_1 setup at ff with 1.0 ns slews: 2 ps islands from 0.44
    # to 0.478 ns), so four probes 4 ps apart above the result check it, and a failing probe
    # restarts the search above itself (at most six times: the count is fixed); `unsafe` 1 reports
    # a probe still failing
    set res [s [expr {$::bisect_res/2.0}]]
    set probes "let fail = 0\nlet pk = 1\nwhile pk < 5\nlet tv = hi + pk*$res\n$alt$tran[dict get $b check]"
    append probes "if pass < 1\nlet fail = tv\nlet unsafe = 1\nend\ndestroy all\nlet pk = pk + 1\nend\n"
    append t "let round = 0\nlet unsafe = 1\nwhile round < 7\nif unsafe > 0\nlet unsafe = 0\n$probes"
    append t "if unsafe > 0\nif round < 6\nlet lo = fail\nlet hi = [s [dict get $b hi]]\nlet k = 0\n$bisect"
    append t "end\nend\nend\nlet round = round + 1\nend\n"
    append t "echo RES B.$tag \$&hi \$&lo \$&ref \$&unsafe\n"
    return $t
}

# ---------------------------------------------------------------- pass criteria
# The criterion of every setup, hold and pulse-width run (stated in the Liberty header): a run
# passes only if the right value is stored, neither output crosses back over 50 % of VDD
# afterwards, and clock-to-output is pushed out by at most 10 % (for a value that must be kept:
# every output stays within 10 % of VDD of its level). Every output of the cell is checked,
# each against its own reference delay or level; the sentinels make a failed measurement fail.

# reference run of a capture: each output's delay from `launch` to its 50 % crossing towards
# its level for the stored bit cv (vector r_<output>); ref is the first output's
# (vectors <prefix><output>, default r_; a crossing that is not found gives 0, which fails every
# check that uses it)
proc ref_delays {c cv h td {prefix r_}} {
    set t ""
    foreach {o pol} [dict get $c outputs] {
        set ol [string tolower $o]
        set dir [expr {[out_level $pol $cv] ? "rise" : "fall"}]
        append t "let m_r = launch\nmeas tran m_r when v($ol)=$h $dir=1 td=[s $td]\nlet $prefix$ol = m_r - launch\n"
    }
    if {$prefix eq "r_"} { append t "let ref = r_[string tolower [lindex [dict get $c outputs] 0]]\n" }
    return $t
}

# captured: every output beyond 50 % towards its level for cv from launch + 1.1 x its reference
# delay to the end of the run (crossed in time, no crossing back, right value at the end)
# (latch and pulsed-latch setup, `transparent` 1: the launch is the later of the data and the
# opening edge, and the reference the longer of the output's opening-to-output delay r_ and its
# data-to-output delay rd_ with the data in the middle of the transparent time; with one
# reference for both launches the pass region is one interval, which the bisection needs)
proc check_captured {c cv h tend {transparent 0}} {
    set t "let pass = 1\n"
    foreach {o pol} [dict get $c outputs] {
        set ol [string tolower $o]
        set lv [out_level $pol $cv]
        append t "let rr = r_$ol\n"
        if {$transparent} { append t "if rd_$ol > rr\nlet rr = rd_$ol\nend\n" }
        append t "let tchk = launch + 1.1*rr\nlet m_x = [expr {$lv ? -1 : 10}]\n"
        append t "meas tran m_x [expr {$lv ? "min" : "max"}] v($ol) from=\$&tchk to=[s [expr {$tend - 0.01}]]\n"
        append t "if m_x [expr {$lv ? "<" : ">"}] $h\nlet pass = 0\nend\n"
    }
    return $t
}

# kept: every output within 10 % of VDD of its level for the stored bit cv from `from` to the end
proc check_kept {c cv vdd from tend} {
    set t "let pass = 1\n"
    foreach {o pol} [dict get $c outputs] {
        set ol [string tolower $o]
        set lv [out_level $pol $cv]
        append t "let m_x = [expr {$lv ? -1 : 10}]\n"
        append t "meas tran m_x [expr {$lv ? "min" : "max"}] v($ol) from=[s $from] to=[s $tend]\n"
        append t "if m_x [expr {$lv ? "<" : ">"}] [format %.6g [expr {$lv ? 0.9*$vdd : 0.1*$vdd}]]\nlet pass = 0\nend\n"
    }
    return $t
}

# pulsed latch, kept: the outputs are the storage nodes, wired to the data transistors, so a
# D/DB edge moves them even long after the pulse. Reference run (data edge after the clock edge
# has ended): each output's extreme level r_<output>. Pass: every output moves less than 10 % of
# VDD beyond its reference extreme and never crosses 50 % of VDD.
proc ref_extremes {c cv from tend} {
    set t ""
    foreach {o pol} [dict get $c outputs] {
        set ol [string tolower $o]
        set lv [out_level $pol $cv]
        append t "meas tran m_x [expr {$lv ? "min" : "max"}] v($ol) from=[s $from] to=[s $tend]\nlet r_$ol = m_x\n"
    }
    append t "let ref = r_[string tolower [lindex [dict get $c outputs] 0]]\n"
    return $t
}

proc check_kept_plat {c cv h vdd from tend} {
    set t "let pass = 1\n"
    set dv [format %.6g [expr {0.1*$vdd}]]
    foreach {o pol} [dict get $c outputs] {
        set ol [string tolower $o]
        set lv [out_level $pol $cv]
        append t "let m_x = [expr {$lv ? -1 : 10}]\n"
        append t "meas tran m_x [expr {$lv ? "min" : "max"}] v($ol) from=[s $from] to=[s $tend]\n"
        if {$lv} {
            append t "if m_x < r_$ol - $dv\nlet pass = 0\nend\nif m_x < $h\nlet pass = 0\nend\n"
        } else {
            append t "if m_x > r_$ol + $dv\nlet pass = 0\nend\nif m_x > $h\nlet pass = 0\nend\n"
        }
    }
    return $t
}

# half width of the setup/hold search interval (ns): the cell's own time plus half of both ramps
# (slew/0.6; a slow clock edge can sample anywhere along its ramp: edff_1 at ff with a 1.0 ns
# clock slew still glitched Q by 12 % of VDD with DE falling 0.8 ns before the clock, past a
# bound taken from the slews). A result at the bound is an error.
proc cons_bound {K sc sd} { return [expr {0.5*$K + 0.5*($sc + $sd)/0.6}] }

# bisection runs of one setup/hold point of a latch, ff or plat cell (tag kind.dir.ci.di)
proc cons_run {c corner kind dir pt} {
    lassign [corner_of $c $corner] sec temp vdd K
    set type [dict get $c type]
    set h [expr {$vdd/2.0}]
    set T0 0.1
    lassign $pt ci di trc trd R Wi
    # captured bit: setup of a rising data edge captures 1, hold of a rising edge keeps 0
    set cv [expr {($kind eq "setup") == ($dir eq "rise")}]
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
        dict set b ref "$launch[ref_delays $c $cv $h $Tc]"
        dict set b check "$launch[check_captured $c $cv $h $tend]"
    } else {
        set pwe [expr {$type eq "plat" ? max([dict get $c pw], $trc) : 0}]
        set Tf [expr {$T0 + $Wi + $trc + $R + $trd + $pwe + 0.3*$K}]
        set Tf50 [expr {$Tf + $trc/2.0}]
        set To [expr {$type eq "plat" ? $Tf - $pwe : $T0 + $Wi}]
        set To50 [expr {$To + $trc/2.0}]
        set tend [expr {$Tf + $trc + $R + $trd + 1.5*$K}]
        if {$type eq "plat" && $kind eq "hold"} {
            set tend [expr {$Tf + 2*$trc + $R + 2*$trd + 1.5*$K}]
        }
        dict set b clk [list 1 [list [list [s $T0] 0] [list [s $To] 1] [list [s $Tf] 0]]]
        if {$kind eq "setup"} {
            # launch: the data edge, or the opening edge when the data came earlier; the
            # reference delay of each: opening-to-output (data at the far bound) and
            # data-to-output (data in the middle of the transparent time)
            dict set b dat [list [expr {1-$cv}] [list [list "[s [expr {$Tf50 - $trd/2.0}]] - tv" $cv]]]
            set launch "let launch = [s $Tf50] - tv\nif launch < [s $To50]\nlet launch = [s $To50]\nend\n"
            dict set b ref "$launch[ref_delays $c $cv $h $T0]"
            dict set b ref2 [list [expr {($Tf50 - $To50)/2.0}] "$launch[ref_delays $c $cv $h $T0 rd_]"]
            dict set b check "$launch[check_captured $c $cv $h $tend 1]"
        } else {
            dict set b dat [list $cv [list [list "[s [expr {$Tf50 - $trd/2.0}]] + tv" [expr {1-$cv}]]]]
            if {$type eq "plat"} {
                dict set b ref [ref_extremes $c $cv $To $tend]
                # reference: the data edge starts after the clock edge has ended
                dict set b reftv [expr {$R + $trc + $trd}]
                dict set b check [check_kept_plat $c $cv $h $vdd $To $tend]
            } else {
                dict set b refcheck 1
                dict set b check [check_kept $c $cv $vdd $To $tend]
            }
        }
    }
    dict set b tend $tend
    return [emit_bisect $c $corner $kind.$dir.$ci.$di $b]
}

# every setup/hold point of the sweep (or the points named in c's cons_only: kind.dir.ci.di)
proc deck_constraints {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    # constraints are measured at cons_load (latch/ff: the second load index), whatever the
    # tables left behind
    set t [alter_loads $c [format %.4e [expr {[dict get $c cons_load]*1e-12}]]]
    foreach pt [cons_points $c $K] {
        lassign $pt ci di
        foreach kind {setup hold} {
            foreach dir {rise fall} {
                if {[cons_selected $c $kind.$dir.$ci.$di]} { append t [cons_run $c $corner $kind $dir $pt] }
            }
        }
    }
    return $t
}

proc cons_selected {c tag} {
    return [expr {![dict exists $c cons_only] || $tag in [dict get $c cons_only]}]
}

# every pulse-width point (kind.i of the mpw sweep), or those named in c's mpw_only
proc mpw_selected {c tag} {
    return [expr {![dict exists $c mpw_only] || $tag in [dict get $c mpw_only]}]
}

# The setup/hold sweep: each table index with the midpoint of every interval inserted (index
# 0.01 0.5 1.5 -> sweep 0.01 0.255 0.5 1.0 1.5): the runs measure every sweep point, and
# safe_table builds the table from them.
proc cons_sweep {index} {
    set sw {}
    foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
        lappend sw $a [format %.4f [expr {($a + $b)/2.0}]]
    }
    lappend sw [lindex $index end]
    return $sw
}

# the setup/hold points: {ci di trc trd R Wi} per (clock slew, data slew) of the sweep, with the
# ramp times, the search half-width R and the first CLK high time Wi
proc cons_points {c K} {
    set pts {}
    set ci 0
    foreach sc [cons_sweep [dict get $c cons_clock_index]] {
        set di 0
        foreach sd [cons_sweep [dict get $c cons_data_index]] {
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
                if {![cons_selected $c $kind.$dir.$ci.$di]} continue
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
                        set launch "let launch = [s $Tc50]\n"
                        dict set b ref "$launch[ref_delays $c [expr {1-$q0}] $h $Tc]"
                        dict set b check "$launch[check_captured $c [expr {1-$q0}] $h $tend]"
                    } else {
                        dict set b refcheck 1
                        dict set b check [check_kept $c $q0 $vdd $Tc $tend]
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
            dict set out $k [need $r $key]
        }
        # an unsettled run of either starting value makes the point unsafe
        if {[lindex [need $r $key] 3] eq "1"} { dict set out $k [lreplace [dict get $out $k] 3 3 1] }
    }
    return $out
}

# control text: the clock's PWL, static edges (full ramps trc) and then a pulse of width tv
# (50 %-50 %) from Tp, away from level v0. A pulse narrower than the ramp is a triangle whose
# peak stays short of the far rail (same slopes, same 50 % crossings), so a width below the
# full-swing ramp is measured, not assumed.
proc alter_pulse {pin v0 edges Tp trc vdd} {
    set pts [list 0 [expr {$v0*$vdd}]]
    set v $v0
    foreach e $edges {
        lassign $e t nv
        lappend pts [s $t] [expr {$v*$vdd}] [s [expr {$t+$trc}]] [expr {$nv*$vdd}]
        set v $nv
    }
    set tx "let pa = [s $trc]\nif tv < [s $trc]\nlet pa = ([s $trc] + tv)/2\nend\n"
    append tx "let pv = [expr {$v ? "$vdd - " : ""}]$vdd*pa/[s $trc]\n"
    append tx "let pp_0 = [s $Tp]\nlet pp_1 = pp_0 + pa\nlet pp_2 = pp_0 + tv + [s $trc] - pa\nlet pp_3 = pp_0 + tv + [s $trc]\n"
    lappend pts {$&pp_0} [expr {$v*$vdd}] {$&pp_1} {$&pv} {$&pp_2} {$&pv} {$&pp_3} [expr {$v*$vdd}]
    append tx "alter @v_[string tolower $pin]\[pwl\] = \[ $pts \]\n"
    return $tx
}

# min_pulse_width: the narrowest clock pulse (high; and low for a flip-flop) that writes the
# value wv into a cell holding 1-wv by the criterion of check_captured, for both wv, at every
# clock slew of the mpw_index sweep (tags mpw.<kind>.<i>.<wv>; the Liberty takes the larger wv)
proc deck_mpw {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set type [dict get $c type]
    set h [expr {$vdd/2.0}]
    set ck [dict get $c clock]
    set T0 0.1
    set trd [expr {0.05/0.6}]
    set t [alter_loads $c [format %.4e [expr {[dict get $c cons_load]*1e-12}]]]
    set kinds [expr {$type eq "ff" ? {high low} : {high}}]
    set ci 0
    foreach sc [cons_sweep [dict get $c mpw_index]] {
        set trc [expr {$sc/0.6}]
        set Wi [expr {1.0*$K + 1.5*$trc}]
        set Rw [expr {$trc + 1.5*$K + 0.5*[dict get $c time_scale]}]
        foreach kind $kinds {
            if {![mpw_selected $c $kind.$ci]} continue
            foreach wv {1 0} {
                set b [dict create lo 0.005 hi $Rw trc $trc trd $trd pretest 1]
                if {$type ne "ff"} {
                    set Tp [expr {$T0 + $Wi + $trd + 0.2*$K}]
                    set edges [list [list $T0 0]]
                    set v0 1
                    set Td [expr {$T0 + $trc + 0.2*$K}]
                    set launch "let launch = [s [expr {$Tp + $trc/2.0}]]\n"
                } elseif {$kind eq "high"} {
                    set Tp [expr {$T0 + $Wi + $trc + $trd + 0.5*$K}]
                    set edges [list [list $T0 1] [list [expr {$T0+$Wi}] 0]]
                    set v0 0
                    set Td [expr {$T0 + $Wi + $trc + 0.2*$K}]
                    set launch "let launch = [s [expr {$Tp + $trc/2.0}]]\n"
                } else {
                    set Tp [expr {$T0 + $Wi + $trd + 0.2*$K}]
                    set edges [list [list $T0 1]]
                    set v0 0
                    set Td [expr {$T0 + $trc + 0.2*$K}]
                    set launch "let launch = [s [expr {$Tp + $trc/2.0}]] + tv\n"
                }
                set tend [expr {$Tp + $trc + $Rw + 1.5*$K}]
                dict set b tend $tend
                dict set b clkpulse [alter_pulse $ck $v0 $edges $Tp $trc $vdd]
                dict set b dat [list [expr {1-$wv}] [list [list [s $Td] $wv]]]
                dict set b ref "$launch[ref_delays $c $wv $h $Tp]"
                dict set b check "$launch[check_captured $c $wv $h $tend]"
                append t [emit_bisect $c $corner mpw.$kind.$ci.$wv $b]
            }
        }
        incr ci
    }
    return $t
}

# input capacitance and internal power of the data pin with the clock idle (low), so the stored
# value and the outputs never move: at every input slew a rising and a falling edge; the charge
# the pin draws (capacitance, at slew index 2 like the data pin of the main run) and the supply
# energy of each edge less the leakage (internal power). Used for the pins the main run holds tied.
proc deck_pincap {c corner} {
    lassign [corner_of $c $corner] sec temp vdd K
    set ck [dict get $c clock]
    set d [dict get $c data]
    set t "* ---- pincap\n"
    set si 0
    foreach slew [dict get $c slew_index] {
        set tr [expr {$slew/0.6}]
        set W [expr {1.0*$K + 2.0*$tr}]
        set src [dict create $ck [list 0 {}] $d [list 0 [list [list 0.1 1] [list [expr {0.1+$W}] 0]]]]
        append t [alter_sources $src $tr $vdd]
        append t "tran [format %.4fp [expr {1000*[tstep_for [expr {0.1+2*$W}]]}]] [s [expr {0.1+2*$W}]]\n"
        foreach dir {rise fall} t0 [list 0.1 [expr {0.1+$W}]] {
            set t1 [expr {$t0+$W}]
            if {$si == 1} {
                append t "meas tran m_q integ i(v_[string tolower $d]) from=[s $t0] to=[s $t1]\n"
                append t "let m_c = abs(m_q)/$vdd*1e12\necho RES P.$dir \$&m_c\n"
            }
            append t "meas tran m_e integ i(vdd) from=[s $t0] to=[s $t1]\n"
            append t "meas tran m_b avg i(vdd) from=[s [expr {$t1 - 0.1*$W}]] to=[s $t1]\n"
            append t "let m_en = -$vdd*(m_e - m_b*[s $W])*1e12\necho RES PE.$si.$dir \$&m_en\n"
        }
        append t "destroy all\n"
        incr si
    }
    return $t
}

proc write_deck {cell corner c ports pex path {parts {tables constraints mpw leakage}}} {
    set t [deck_open $cell $corner $c $ports $pex]
    append t [tie_alters $c [lindex [corner_of $c $corner] 2]]
    foreach p $parts { append t [deck_$p $c $corner] }
    write_text $path "$t[deck_close]"
}

# a deck up to its first run: netlist, sources, and the control section's vectors
proc deck_open {cell corner c ports pex} {
    lassign [deck_header $cell $corner $c $ports $pex] head save
    set t $head
    append t ".control\nset noaskquit\nsetplot const\n"
    foreach v {lo hi tv k ref pass launch tchk fail pk round unsafe} { append t "let $v = 0\n" }
    # each output's reference delay or level outlives the reference run's `destroy all`
    foreach {o pol} [dict get $c outputs] { append t "let r_[string tolower $o] = 0\nlet rd_[string tolower $o] = 0\n" }
    return "${t}save $save\n"
}

proc deck_close {} { return "echo RES DONE 1\nquit\n.endc\n.end\n" }

proc write_text {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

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
    set ic [dict get $c cons_clock_index]
    set id [dict get $c cons_data_index]
    set t ""
    foreach kind {setup hold} {
        append t "            timing () {\n                related_pin : \"$ck\";\n                timing_type : \"${kind}_$edge\";\n"
        append t "                violation_delay_degrade_pct : 10.0;\n"
        foreach dir {rise fall} {
            set mdir [expr {$swap ? [dict get {rise fall fall rise} $dir] : $dir}]
            set nodes [safe_table [cons_requirements $c $r $type $K $kind $mdir] [llength $ic] [llength $id]]
            set rows [lmap row $nodes {lmap v $row {fmt_up $v}}]
            append t [table2 "${dir}_constraint (\"vio_[llength $ic]_[llength $id]\")" $ic $id $rows "                "]
        }
        append t "            }\n"
    }
    return $t
}

# the measured requirement (ns) at every point of the sweep: dict {i j} -> value; a result at
# the bisection bound, or a latch whose output is not kept even at the far bound, is an error
proc cons_requirements {c r type K kind dir} {
    set swc [cons_sweep [dict get $c cons_clock_index]]
    set swd [cons_sweep [dict get $c cons_data_index]]
    set out [dict create]
    for {set i 0} {$i < [llength $swc]} {incr i} {
        for {set j 0} {$j < [llength $swd]} {incr j} {
            lassign [need $r B.$kind.$dir.$i.$j] hi lo ref unsafe
            if {$unsafe eq "1"} {
                error "$kind $dir ($i,$j): a tv above the bisection's result still fails after six restarts (the pass region is not one interval)"
            }
            set v [expr {$hi*1e9}]
            set R [cons_bound $K [lindex $swc $i] [lindex $swd $j]]
            if {$kind eq "hold" && $type eq "latch" && $ref == 0} {
                error "hold $dir ($i,$j): the output moves by 10 % of VDD or more even when the data changes $R ns after the clock edge: a data feedthrough glitch of the closed cell at this load, not a hold time"
            }
            if {abs($v - $R) < 2*$::bisect_res || abs($v + $R) < 2*$::bisect_res} {
                error "$kind $dir ($i,$j) = $v ns sits at the bisection bound $R"
            }
            dict set out [list $i $j] $v
        }
    }
    return $out
}

# A table (na x nb index points) from requirements measured at every sweep point (dict {i j};
# index point (a, b) is sweep point (2a, 2b)) that, interpolated as STA does (linear, bilinear),
# is never below a measured requirement: it starts from the values measured at the index points
# and, where a midpoint's interpolation falls short, raises the slowest of the index points
# around it (largest clock + data slew), so the fast end, where designs live, keeps its measured
# values. Raising only increases interpolations, so one pass in order of slew settles it.
proc safe_table {meas na nb} {
    set nodes {}
    for {set a 0} {$a < $na} {incr a} {
        lappend nodes [lmap b [lseq 0 [expr {$nb-1}]] {dict get $meas [list [expr {2*$a}] [expr {2*$b}]]}]
    }
    set pts [lsort -command {apply {{x y} {
        expr {[tcl::mathop::+ {*}$x] - [tcl::mathop::+ {*}$y] ? [tcl::mathop::+ {*}$x] - [tcl::mathop::+ {*}$y] : [lindex $x 0] - [lindex $y 0]}
    }}} [dict keys $meas]]
    foreach ij $pts {
        lassign $ij i j
        set na_ [expr {$i % 2 ? [list [expr {($i-1)/2}] [expr {($i+1)/2}]] : [list [expr {$i/2}]]}]
        set nb_ [expr {$j % 2 ? [list [expr {($j-1)/2}] [expr {($j+1)/2}]] : [list [expr {$j/2}]]}]
        set nbrs {}
        foreach a $na_ { foreach b $nb_ { lappend nbrs [list $a $b] } }
        set interp [expr {[tcl::mathop::+ {*}[lmap n $nbrs {lindex $nodes {*}$n}]]/double([llength $nbrs])}]
        set d [expr {[dict get $meas $ij] - $interp}]
        if {$d <= 0} continue
        lassign [lindex $nbrs end] a b
        lset nodes $a $b [expr {[lindex $nodes $a $b] + $d*[llength $nbrs]}]
    }
    return $nodes
}

# a constraint printed with 4 decimals, rounded up (never below the requirement)
proc fmt_up {v} { return [fmt [expr {ceil($v*1e4 - 1e-6)/1e4}]] }

# largest input charge (as capacitance, pF) over table events ks (slew index 1, load cl);
# suffix selects a complementary pin's own charge
proc max_charge {r ks suffix cl} {
    return [tcl::mathfunc::max {*}[lmap k $ks {lindex [need $r C.1.$k$suffix $cl] 0}]]
}

# internal_power group of an input pin from its rise and fall energies (pJ) per input slew
proc pin_power_text {rise fall si} {
    set ns [llength $si]
    set t "            internal_power () {\n"
    foreach dir {rise fall} row [list $rise $fall] {
        append t [table2 "${dir}_power (\"pwr_in_${ns}\")" $si "" [list [lmap x $row {fmt $x}]] "                "]
    }
    return "$t            }\n"
}

# capacitance attributes of an input pin from its rise and fall values (pF)
proc cap_lines {cr cf} {
    set t "            capacitance : [fmt6 [expr {($cr+$cf)/2.0}]];\n"
    append t "            rise_capacitance : [fmt6 $cr];\n            fall_capacitance : [fmt6 $cf];\n"
    return $t
}

# min_pulse_width group of the clock pin: per kind (high, low) the narrowest pulse measured at
# every sweep point of mpw_index (the wider of the 1- and 0-writing runs where both exist),
# made safe between index points like the constraints (safe_table)
proc mpw_group {c r ck kinds} {
    set im [dict get $c mpw_index]
    set t "            timing () {\n                related_pin : \"$ck\";\n                timing_type : \"min_pulse_width\";\n"
    foreach kind $kinds {
        set meas [dict create]
        for {set i 0} {$i < [llength [cons_sweep $im]]} {incr i} {
            set keys [expr {[dict exists $r B.mpw.$kind.$i.0] ? [list B.mpw.$kind.$i.0 B.mpw.$kind.$i.1] : [list B.mpw.$kind.$i]}]
            foreach k $keys {
                if {[lindex [need $r $k] 3] eq "1"} { error "$k: a wider pulse than the bisection's result still fails after six restarts" }
            }
            dict set meas [list $i 0] [expr {1e9*[tcl::mathfunc::max {*}[lmap k $keys {lindex [need $r $k] 0}]]}]
        }
        set row [lmap v [safe_table $meas [llength $im] 1] {fmt_up [lindex $v 0]}]
        set tb [expr {$kind eq "high" ? "rise_constraint" : "fall_constraint"}]
        append t [table2 "$tb (\"mpw_[llength $im]\")" $im "" [list $row] "                "]
    }
    return "$t            }\n"
}

# Liberty templates of the constraint (clock slew x data slew) and pulse-width (clock slew) tables
proc vio_template {c} {
    set nc [llength [dict get $c cons_clock_index]]
    set nd [llength [dict get $c cons_data_index]]
    set t "    lu_table_template (\"vio_${nc}_${nd}\") {\n        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n"
    append t "        index_1(\"[join [lseq 1 $nc] {, }]\");\n        index_2(\"[join [lseq 1 $nd] {, }]\");\n    }\n"
    return $t
}
proc mpw_template {c} {
    set nm [llength [dict get $c mpw_index]]
    return "    lu_table_template (\"mpw_${nm}\") {\n        variable_1 : \"related_pin_transition\";\n        index_1(\"[join [lseq 1 $nm] {, }]\");\n    }\n"
}

# the pass criterion of the constraint and pulse-width runs, for the Liberty header
proc criterion_comment {} {
    set t "   Setup, hold, min_pulse_width: a run passes only if the right value is stored, no output crosses\n"
    append t "   back over 50 % of VDD afterwards and clock-to-output is pushed out by at most 10 % (latch setup:\n"
    append t "   the longer of opening-to-output and data-to-output; a value that must be kept: every output\n"
    append t "   within 10 % of VDD of its level; pulsed latch: within 10 % of VDD\n"
    append t "   beyond the move of a late data edge, never past 50 %). Measured at every index point and at\n"
    append t "   the midpoint of every index interval; a table entry is the measured value, raised (slowest\n"
    append t "   entries first) where the interpolated table would fall below a midpoint's requirement, and\n"
    append t "   rounded up. min_pulse_width is the wider of the pulses writing a 1 and a 0 (a pulse narrower\n"
    append t "   than its ramp is a triangle). Outputs: max_transition 1.5 ns, max_capacitance where a\n"
    append t "   transition table reaches it."
    return $t
}

# events of one table run (same structure at every slew): arcs pin -> output -> rise|fall ->
# the first event of that pin switching that output that way; ppow pin -> rise|fall -> every
# event of that pin switching no output
proc table_events {c} {
    lassign [table_steps $c 1 1] init S0 steps
    lassign [timeline $c $init $S0 $steps 0.1] ev tend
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
            dict lappend ppow $pin.[expr {$to ? "rise" : "fall"}] $k
        }
    }
    return [list $arcs $ppow]
}

# the delay and transition tables of one arc (events kr, kf of the table run give the output's
# rise and fall): {text rise_transition_rows fall_transition_rows}
proc arc_tables {c corner r o kr kf} {
    set si [dict get $c slew_index]
    set li [dict get $c load_index]
    set ns [llength $si]
    set nl [llength $li]
    set t ""
    set tr {}
    foreach od {rise fall} k [list $kr $kf] {
        foreach {what idx} [list cell_$od 0 ${od}_transition 1] {
            set rows {}
            for {set i 0} {$i < $ns} {incr i} {
                lappend rows [lmap x $li {fmt [expr {1e9*[lindex [need_delay $c $corner $r $i $k $o [format %.4e [expr {$x*1e-12}]]] $idx]}]}]
            }
            append t [table2 "$what (\"del_${ns}_${nl}\")" $si $li $rows "                "]
            if {$idx == 1} { lappend tr $rows }
        }
    }
    return [list $t {*}$tr]
}

proc timing_text {related type sense tables} {
    set t "            timing () {\n                related_pin : \"$related\";\n"
    append t "                timing_type : \"$type\";\n                timing_sense : \"$sense\";\n"
    return "$t$tables            }\n"
}

# sense of a data pin's transparent arc to an output of polarity pol, from the stored function
# (a pin that enters it both plain and negated, like a scan enable, is non_unate)
proc arc_sense {fn pin pol} {
    set neg [regexp "!$pin\\y" $fn]
    set pos [regexp "(^|\[^!A-Za-z0-9_\])$pin\\y" $fn]
    if {$neg && $pos} { return non_unate }
    return [expr {($pos != !$pol) ? "positive_unate" : "negative_unate"}]
}

# max_capacitance of an output: the smallest load at which any of its transition tables (any
# input slew) reaches max_transition, linear between load index points; the last load index if
# none does (the tables say nothing beyond it)
proc max_cap_for {tables li maxtr} {
    set best [lindex $li end]
    foreach rows $tables {
        foreach row $rows {
            for {set j 0} {$j < [llength $li]} {incr j} {
                set v [lindex $row $j]
                if {$v < $maxtr} continue
                if {$j == 0} { error "the output transition is $v ns at the smallest load [lindex $li 0] pF, above max_transition $maxtr ns" }
                set x0 [lindex $li $j-1]; set x1 [lindex $li $j]; set v0 [lindex $row $j-1]
                set x [expr {$x0 + ($x1-$x0)*($maxtr-$v0)/($v-$v0)}]
                if {$x < $best} { set best $x }
                break
            }
        }
    }
    return [expr {floor($best*1e6)/1e6}]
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
    set lib "${cell}__$corner"
    lassign [table_events $c] arcs ppow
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
    append t "\n[criterion_comment]"
    if {[dict get $c data_arc]} {
        append t "\n   Transparent arcs: each data pin to the outputs with $ck held high (combinational)."
    }
    if {[llength [dict get $c data_bar]]} {
        append t "\n   [join [dict get $c data_bar] /] switch with $d: the pair's energy is on $d (internal_power 0 on [join [dict get $c data_bar] /])."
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
    append t [vio_template $c] [mpw_template $c]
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
        if {[dict exists $ppow $pin.rise]} {
            # capacitance: the largest of the events that switch no output (every stored state)
            append t [cap_lines [max_charge $r [dict get $ppow $pin.rise] "" [lindex $cons 0]] \
                                [max_charge $r [dict get $ppow $pin.fall] "" [lindex $cons 0]]]
            set rows {}
            foreach dir {rise fall} {
                set k [lindex [dict get $ppow $pin.$dir] 0]
                lappend rows [lmap i [lseq 0 [expr {$ns-1}]] {lindex [need $r E.$i.$k [lindex $cons 0]] 0}]
            }
            append t [pin_power_text {*}$rows $si]
        } elseif {$pin in [dict get $c data_bar] && [dict exists $ppow $d.rise]} {
            # a complementary input rises when the data pin falls; the pair's event energy is
            # reported on the data pin, none on this one (counted once)
            append t [cap_lines [max_charge $r [dict get $ppow $d.fall] .$pin [lindex $cons 0]] \
                                [max_charge $r [dict get $ppow $d.rise] .$pin [lindex $cons 0]]]
            append t [pin_power_text [lrepeat $ns 0.0] [lrepeat $ns 0.0] $si]
        } elseif {[dict exists $sides $pin P.rise]} {
            set res [dict get $sides $pin]
            append t [cap_lines [lindex [need $res P.rise] 0] [lindex [need $res P.fall] 0]]
            append t [pin_power_text [lmap i [lseq 0 [expr {$ns-1}]] {lindex [need $res PE.$i.rise] 0}] \
                                     [lmap i [lseq 0 [expr {$ns-1}]] {lindex [need $res PE.$i.fall] 0}] $si]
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
            append t [mpw_group $c $r $ck [expr {$type eq "ff" ? {high low} : {high}}]]
        }
        append t "        }\n"
    }
    # outputs: max_transition the kit's 1.5 ns, max_capacitance where a transition table reaches it
    set fn [expr {[dict exists $c next] ? [dict get $c next] : $d}]
    foreach {o pol} [dict get $c outputs] {
        set groups ""
        set trs {}
        foreach pin [list $ck $d] {
            if {![dict exists $arcs $pin $o]} continue
            # internal power (whole event) is reported on the first output only
            if {$o eq $o0} {
                append groups "            internal_power () {\n                related_pin : \"$pin\";\n"
                foreach od {rise fall} {
                    set k [dict get $arcs $pin $o $od]
                    set rows {}
                    for {set i 0} {$i < $ns} {incr i} {
                        lappend rows [lmap cl $cons {fmt [lindex [need $r E.$i.$k $cl] 0]}]
                    }
                    append groups [table2 "${od}_power (\"pwr_${ns}_${nl}\")" $si $li $rows "                "]
                }
                append groups "            }\n"
            }
            lassign [arc_tables $c $corner $r $o [dict get $arcs $pin $o rise] [dict get $arcs $pin $o fall]] tables trr trf
            lappend trs $trr $trf
            if {$pin eq $ck} {
                append groups [timing_text $ck rising_edge non_unate $tables]
            } else {
                append groups [timing_text $pin combinational [arc_sense $fn $pin $pol] $tables]
                # complementary inputs switch with the data pin: its arcs, sense inverted
                foreach b [dict get $c data_bar] {
                    append groups [timing_text $b combinational [arc_sense $fn $pin [expr {!$pol}]] $tables]
                }
            }
        }
        # transparent arcs of the pins the main run holds tied (their own sessions)
        dict for {pin res} $sides {
            if {![dict exists $res c]} continue
            set c2 [dict get $res c]
            lassign [table_events $c2] arcs2
            if {![dict exists $arcs2 $pin $o]} continue
            lassign [arc_tables $c2 $corner $res $o [dict get $arcs2 $pin $o rise] [dict get $arcs2 $pin $o fall]] tables trr trf
            lappend trs $trr $trf
            append groups [timing_text $pin combinational [arc_sense $fn $pin $pol] $tables]
        }
        append t "        pin (\"$o\") {\n            direction : \"output\";\n"
        append t "            function : \"[expr {$pol ? "IQ" : "IQ_N"}]\";\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append t "            max_capacitance : [fmt6 [max_cap_for $trs $li 1.5]];\n            max_transition : 1.5;\n"
        append t "$groups        }\n"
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
    foreach pin [lsort [dict keys $tie]] {
        lassign [side_settings $c $pin] c2 parts
        write_deck $cell $corner $c2 $ports $pex [file join $dir side_$pin.sp] $parts
        run_ngspice $dir side_$pin.sp side_$pin.log
        set res [collect [file join $dir side_$pin.log]]
        if {"enable" in $parts} { set res [dict merge $res [enable_merge $res]] }
        if {"tables" in $parts} {
            set res [fit_tables $cell $corner c2 $ports $pex $dir side_$pin $res]
            # the writer needs the run's settings to find its arcs
            dict set res c $c2
        }
        dict set sides $pin $res
    }
    return $sides
}

# settings and deck parts of the session of a tied pin: its capacitance and internal power;
# for pins named in the spec's `side` {pin {tie ...}}, setup/hold and, in a cell with
# transparent arcs (latch, pulsed latch), its arc to the outputs while the clock is high
proc side_settings {c pin} {
    set tie [dict get $c tie]
    set side [expr {[dict exists $c side] ? [dict get $c side] : {}}]
    set c2 $c
    dict set c2 data $pin
    dict set c2 data_bar {}
    set parts {pincap}
    if {[dict exists $side $pin]} {
        dict set c2 tie [dict get $side $pin]
        lappend parts constraints
        if {[dict get $c data_arc]} {
            dict set c2 arcs_only 1
            lappend parts tables
        }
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
    return [list $c2 $parts]
}

# the table windows assume a kit-like drive (20 ns/pF x K): a weaker output gets its table runs
# repeated with the windows doubled until every point fits (deterministic). cvar names the
# caller's settings (table_scale is set in them); returns the results with the refit tables
proc fit_tables {cell corner cvar ports pex dir name r} {
    upvar $cvar c
    set ts [expr {[dict exists $c table_scale] ? [dict get $c table_scale] : 1}]
    while {[set bad [table_misfit $c $corner $r]] ne ""} {
        if {$ts >= 16} { error "$bad (table windows x$ts)" }
        set ts [expr {2*$ts}]
        puts "char $cell $corner: $bad: table windows x$ts"
        dict set c table_scale $ts
        write_deck $cell $corner $c $ports $pex [file join $dir ${name}_tables$ts.sp] {tables}
        run_ngspice $dir ${name}_tables$ts.sp ${name}_tables$ts.log
        set r2 [collect [file join $dir ${name}_tables$ts.log]]
        dict for {key v} $r {
            if {[regexp {^[DEC]\.} $key]} { dict unset r $key }
        }
        dict for {key v} $r2 {
            if {[regexp {^[DEC]\.} $key]} { dict set r $key $v }
        }
    }
    return $r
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
    if {"tables" in $parts} { set r [fit_tables $cell $corner c $ports $pex $dir char $r] }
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
