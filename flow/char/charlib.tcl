source [file join [file dirname [file dirname [file normalize [info script]]]] spiceinit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] netlist.tcl]
# Shared procedures of the characterization flow (flow/char/char.tcl, resim.tcl, bench.tcl).
# All times in ns and capacitances in pF inside Tcl; decks are written in seconds / farads.

set ::char_dir [file dirname [file normalize [info script]]]
set ::repo_dir [file dirname [file dirname $::char_dir]]

# ---------------------------------------------------------------- corners
# corner name -> {model section, temperature C, supply V, speed factor for time windows}
set ::char_corners {
    tt_025C_1v80 {tt 25 1.80 1.0}
    ss_100C_1v60 {ss 100 1.60 2.2}
    ff_n40C_1v95 {ff -40 1.95 0.8}
}
# Model library: libs.tech/ngspice/sky130.lib.spice (not libs.tech/combined): its ss corner agrees
# with the kit Liberty within 5 % on extracted kit flops (shared/notes/tools.md); it loads in
# about 15 s, once per cell and corner.
proc model_lib {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
}
proc spinit_file {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
}

# ---------------------------------------------------------------- default indices (ns, pF)
# kit hd Liberty (dlxtp_1) spans input slew 0.01..1.5 ns and load 0.0005..0.16 pF
set ::slew_index  {0.0100 0.0500 0.1500 0.5000 1.5000}
set ::load_index  {0.0005 0.0030 0.0120 0.0450 0.1600}
# constraint tables: related (clock) slew 0.01 0.5 1.5 ns as the kit's hd Liberty, constrained
# (data) slew with 0.1 ns added where the requirement bends most (the SSASPL's setup rises by
# 0.36 ns between data slews 0.01 and 0.255 ns, then by 0.16 ns to 0.5); min_pulse_width over
# the clock slews. The runs also sweep every interval's midpoint (char.tcl cons_sweep), and the
# tables are raised where needed so that, interpolated, they are never below a midpoint's
# measured requirement (char.tcl safe_table).
set ::cons_clock_index {0.0100 0.5000 1.5000}
set ::cons_data_index  {0.0100 0.1000 0.5000 1.5000}
set ::mpw_index        {0.0100 0.5000 1.5000}
# plat (pulsed latch) cells: the outputs are the storage nodes themselves (no output stage), so
# the load they can take is set by what a nominal pulse can still write: the SSASPL fails to
# write 9-12 fF at ss with a 0.5 ns pulse and ~20 fF at tt with 0.4 ns. Default plat load index
# up to 5 fF (the load of docs/ssaspl_margins.md, where 0.5 ns at ss passed 500 MC samples).
set ::plat_load_index {0.0005 0.0010 0.0020 0.0035 0.0050}
# load of the plat constraint and pulse-width runs (pF): the one latch and ff cells get from
# the default load index (its second entry)
set ::cons_load 0.0030
# bisection resolution (ns)
set ::bisect_res 0.008
# output / largest time step of the bisection runs (ns): 10 ps. Near a flop's hold boundary the
# pass/fail alternates in islands whose extent follows the time step (ppcff_1 at ss, clock slew
# 0.06-0.09 ns, data 0.1 ns: islands up to 20 ps wide with 20 ps steps, the last failure 12 ps
# below where 5 and 10 ps steps put it; 2.5-5 ps wide with 5-10 ps steps), and a bisection landed
# on an island 40-80 ps below the requirement; the probes after each bisection (char.tcl
# emit_bisect) climb over the islands that remain. 5 ps cost 4.4 times the run time of 20 ps.
set ::bisect_step 0.010

# ---------------------------------------------------------------- inputs
proc read_spec {cell} {
    if {[info exists ::env(CHAR_SPEC)]} {
        set f $::env(CHAR_SPEC)
    } else {
        set f [file join $::repo_dir cells $cell spec.tcl]
    }
    set ip [interp create]
    $ip eval {set spec [dict create]}
    $ip eval [list source $f]
    set spec [$ip eval {set spec}]
    interp delete $ip
    return $spec
}

proc pex_file {cell} {
    if {[info exists ::env(CHAR_PEX)]} { return [file normalize $::env(CHAR_PEX)] }
    return [file join $::repo_dir build $cell $cell.pex.spice]
}

# area in um^2 from the FIXED_BBOX of the cell's .mag (5 nm units)
proc cell_area {cell} {
    if {[info exists ::env(CHAR_MAG)]} {
        set m $::env(CHAR_MAG)
    } else {
        set m [file join $::repo_dir cells $cell $cell.mag]
    }
    if {![file exists $m]} { return 0.0 }
    set f [open $m r]; set text [read $f]; close $f
    if {![regexp {FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x0 y0 x1 y1]} {
        return 0.0
    }
    return [expr {($x1-$x0)*0.005*($y1-$y0)*0.005}]
}

proc subckt_ports {pex cell} {
    set f [open $pex r]; set text [read $f]; close $f
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" $line] && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $cell in $pex"
}

# char settings with defaults inferred from the spec
# corner parameters with the cell's time scale applied to K
proc corner_of {c corner} {
    lassign [dict get $::char_corners $corner] sec temp vdd K
    return [list $sec $temp $vdd [expr {$K * [dict get $c time_scale]}]]
}

proc char_settings {spec corner} {
    set c [dict create]
    if {[dict exists $spec char]} { set c [dict get $spec char] }
    set inputs [dict get $spec inputs]
    if {![dict exists $c type]} {
        if {"GATE" in $inputs} {
            dict set c type latch
        } elseif {"CLK" in $inputs} {
            dict set c type ff
        } elseif {"CKP" in $inputs} {
            dict set c type plat
        } else {
            error "spec has no char type and no GATE/CLK/CKP input"
        }
    }
    set type [dict get $c type]
    if {![dict exists $c clock]} {
        dict set c clock [dict get {latch GATE ff CLK plat CKP} $type]
    }
    if {![dict exists $c data]} { dict set c data D }
    if {![dict exists $c data_bar]} {
        set db {}
        if {"DB" in $inputs} { set db DB }
        dict set c data_bar $db
    }
    if {![dict exists $c outputs]} {
        set o {}
        foreach p [dict get $spec outputs] {
            if {[regexp {(B|_N|N)$} $p] && $p ne "Q"} { lappend o $p 0 } else { lappend o $p 1 }
        }
        dict set c outputs $o
    }
    if {![dict exists $c data_arc]} { dict set c data_arc [expr {$type in {latch plat}}] }
    if {![dict exists $c pulse_width]} { dict set c pulse_width 0.5 }
    # time_scale stretches every window and search bound for a slow cell (default 1)
    if {![dict exists $c time_scale]} { dict set c time_scale 1 }
    set pw [dict get $c pulse_width]
    if {[llength $pw] > 1} { set pw [dict get $pw [lindex [split $corner _] 0]] }
    dict set c pw $pw
    if {$type eq "plat" && ![dict exists $c load_index]} {
        dict set c load_index $::plat_load_index
    }
    # table_scale: the table windows' starting scale (a weak output needs longer windows; the
    # runs double them from there until every point fits), scalar or per corner
    if {[dict exists $c table_scale] && [llength [dict get $c table_scale]] > 1} {
        dict set c table_scale [dict get [dict get $c table_scale] [lindex [split $corner _] 0]]
    }
    foreach k {slew_index load_index cons_clock_index cons_data_index mpw_index} {
        if {![dict exists $c $k]} { dict set c $k [set ::$k] }
        # an index given per corner: {tt {...} ss {...} ff {...}}
        set v [dict get $c $k]
        if {![string is double -strict [lindex $v 0]]} { dict set c $k [dict get $v [lindex [split $corner _] 0]] }
    }
    # load (pF) of the setup/hold and pulse-width runs
    if {![dict exists $c cons_load]} {
        dict set c cons_load [expr {$type eq "plat" ? $::cons_load : [lindex [dict get $c load_index] 1]}]
    }
    return $c
}

# ---------------------------------------------------------------- number formatting
proc s {ns} { return [format %.6e [expr {$ns*1e-9}]] }
proc s12 {ns} { return [format %.15e [expr {$ns*1e-9}]] }
proc fmt {v} {
    set r [format %.4f $v]
    if {$r eq "-0.0000"} { set r 0.0000 }
    return $r
}
proc fmt6 {v} {
    set r [format %.6f $v]
    if {$r eq "-0.000000"} { set r 0.000000 }
    return $r
}

# ---------------------------------------------------------------- logic model
# state: dict pin -> 0/1 plus key Q:<out> not needed: one stored bit "S"
proc next_state {c prev cur S} {
    set type [dict get $c type]
    set ck [dict get $c clock]
    set d [data_in $c $cur $S]
    if {$type eq "ff"} {
        if {[dict get $prev $ck] == 0 && [dict get $cur $ck] == 1} { return $d }
        return $S
    }
    if {[dict get $cur $ck] == 1} { return $d }
    return $S
}

# the bit an open latch or a clock edge stores: the spec's `next` (the scan mux, the enable) of
# the inputs in cur (a pin cur does not hold at its tie value, IQ = S), else the data pin
proc data_in {c cur S} {
    if {![dict exists $c next]} { return [dict get $cur [dict get $c data]] }
    set vals [expr {[dict exists $c tie] ? [dict get $c tie] : {}}]
    return [liberty_eval [dict get $c next] [dict merge $vals $cur [dict create IQ $S]]]
}

# 0/1 value of a Liberty Boolean function (pin names, ! & | and parentheses) at vals (pin -> 0/1)
proc liberty_eval {f vals} {
    set e ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()]} $f] {
        switch -- $tok {
            & { append e " && " }
            | { append e " || " }
            ! - ( - ) { append e $tok }
            default {
                if {![dict exists $vals $tok]} { error "no value for $tok in $f" }
                append e [expr {[dict get $vals $tok] > 0}]
            }
        }
    }
    return [expr "($e) ? 1 : 0"]
}

# ---------------------------------------------------------------- PWL
# edges: list of {start_ns value}; value 0/1; full ramp time tr ns; returns spice pwl list text (s)
# with times written by the command ts (s; s12 where a ramp of ps starts ms after 0)
proc pwl_text {v0 edges tr vdd {ts s}} {
    set pts [list 0 [expr {$v0*$vdd}]]
    set v $v0
    foreach e $edges {
        lassign $e t nv
        if {$nv == $v} continue
        lappend pts [$ts $t] [expr {$v*$vdd}] [$ts [expr {$t+$tr}]] [expr {$nv*$vdd}]
        set v $nv
    }
    return $pts
}

# alter text giving every pin of src (pin -> {v0 edges}) its PWL waveform
proc alter_sources {src tr vdd {ts s}} {
    set t ""
    dict for {p l} $src {
        lassign $l v0 edges
        append t "alter @v_[string tolower $p]\[pwl\] = \[ [pwl_text $v0 $edges $tr $vdd $ts] \]\n"
    }
    return $t
}

# ---------------------------------------------------------------- sessions, recorded
# Every ngspice session of a characterization is recorded (::char_record): the digest of its
# deck and the RES lines of its log. `make lib` commits the record beside the Liberty
# (lib/liberty/<cell>__<corner>.res). With env CHAR_REPLAY=<record> run_ngspice does not
# simulate: it writes the deck as usual, requires its digest to equal the recorded one (so the
# recorded results belong to today's netlist, spec and code) and hands the recorded RES lines to
# the parser. make check simulates tt afresh (record and Liberty byte-equal) and replays ss and
# ff (Liberty byte-equal), which proves every committed corner against today's sources.
set ::char_record {}

# deck text made machine-independent: an included netlist by the digest of its content,
# $PDK_ROOT by a token
proc deck_digest {path} {
    package require md5
    set f [open $path r]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.include "(.*)"$} $line -> inc]} {
            set line ".include md5:[netlist_digest $inc]"
        }
        lappend out [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $line]
    }
    return [md5::md5 -hex [join $out \n]]
}

# a hung session is stopped by the hang guard (flow/guard.tcl), far above the longest session
# (about 1.5 h: a scan flop's side session at ss with the constraint sweep)
source [file join [file dirname [file dirname [file normalize [info script]]]] guard.tcl]
set ::ngspice_limit $::hang_guard

# digest of an extracted netlist: of its canonical form (flow/netlist.tcl), so a netlist extracted
# before the canonical order was introduced digests like one extracted after it, and any change to
# an element, a value or the order of the devices changes it
proc netlist_digest {path} {
    set f [open $path r]; set body [read $f]; close $f
    return [md5::md5 -hex [canonical_netlist_text $body]]
}

proc run_ngspice {dir deck log} {
    set dg [deck_digest [file join $dir $deck]]
    if {[info exists ::env(CHAR_REPLAY)]} {
        replay_session $dir $deck $log $dg
        return
    }
    write_spiceinit [spinit_file] $dir
    set here [pwd]
    cd $dir
    set rc [catch {exec timeout $::ngspice_limit ngspice -b $deck > $log 2>@1} msg]
    cd $here
    if {$rc} {
        # ngspice exits non-zero on some warnings; results are validated by the parser
        puts stderr "ngspice: [string range $msg 0 200]"
    }
    set f [open [file join $dir $log] r]; set text [read $f]; close $f
    lappend ::char_record [list $deck $dg [lsearch -all -inline -glob [split $text \n] "RES *"]]
}

proc write_record {path title} {
    set t "# $title\n"
    foreach s $::char_record {
        lassign $s deck dg lines
        append t "DECK $deck $dg\n[join $lines \n]\n"
    }
    set f [open $path w]; puts -nonewline $f $t; close $f
}

proc replay_session {dir deck log dg} {
    if {![info exists ::char_replay]} {
        set f [open $::env(CHAR_REPLAY) r]; set text [read $f]; close $f
        set ::char_replay [dict create]
        set cur ""
        foreach line [split $text \n] {
            if {[regexp {^DECK (\S+) (\S+)$} $line -> d g]} {
                set cur $d
                dict set ::char_replay $d [list $g]
            } elseif {[string match "RES *" $line]} {
                dict lappend ::char_replay $cur $line
            }
        }
    }
    if {![dict exists $::char_replay $deck]} { error "replay: no session $deck in $::env(CHAR_REPLAY)" }
    set rec [dict get $::char_replay $deck]
    if {[lindex $rec 0] ne $dg} {
        error "replay: deck $deck differs from the recorded one (digest $dg, recorded [lindex $rec 0]): the committed results are stale, run make lib"
    }
    set f [open [file join $dir $log] w]; puts $f [join [lrange $rec 1 end] \n]; close $f
    lappend ::char_record [list $deck $dg [lrange $rec 1 end]]
}

# a result's values, all numbers, or an error
proc need {r args} {
    if {![dict exists $r {*}$args]} { error "missing result $args" }
    set v [dict get $r {*}$args]
    foreach x $v {
        if {![string is double -strict $x]} { error "bad result $args: $v" }
    }
    return $v
}

# parse "RES key v1 v2 ..." lines
proc parse_results {log} {
    set f [open $log r]; set text [read $f]; close $f
    set res [dict create]
    foreach line [split $text \n] {
        if {[string match "RES *" $line]} {
            set key [lindex $line 1]
            dict set res $key [lrange $line 2 end]
        }
    }
    return $res
}

# ---------------------------------------------------------------- leakage
# Leakage per state is the supply power at rest in every reachable state of the cell's inputs
# and stored bits, one transient (gear) in which each state is held leak_hold ns. ngspice puts
# gmin (default 1e-12 S) across every pn junction: gmin*VDD = 1.8 pA per reverse-biased junction
# at tt, 18 times an off nfet_01v8's own 0.10 pA, so the leakage transient runs with leak_gmin and
# restores the defaults after it (docs/leakage.md has the measurements). A state is settled when
# the mean supply current over the last tenth of its hold agrees with the tenth before within
# leak_settle (fraction); an unsettled state, or an output away from its level, is an error.
set ::leak_gmin 1e-15
# 1 s: a node that charges through a transistor in subthreshold (the SSASPL's foot node with D
# opposite to the stored bit) still draws ~7 times its settled current after 3 us; the time steps
# grow to a fiftieth of the hold, so a long hold costs no more steps than a short one
set ::leak_hold 1e9
set ::leak_settle 0.01
set ::spice_gmin 1e-12

# A leakage model is a dict:
#   pins       the inputs toggled one at a time (every independent input of the cell)
#   derived    {pin src ...}: pins driven with the complement of src (data_bar)
#   init       pin -> value at t = 0, for every pin of pins
#   bits       the stored bits at t = 0 (-1: unknown until initsteps)
#   initsteps  {pin value} steps that set the bits before the first state (a flop's clock pulse)
#   next       command prefix: {*}$next prev cur bits -> the bits after the inputs go prev -> cur
#   outputs    command prefix: {*}$outputs cur bits -> {pin level ...} at rest
# leak_explore: every reachable state, each reached from the last by the fewest single-pin
# toggles. Returns {steps order}: steps {pin value} in turn, order {n cur bits} per state, n the
# number of steps taken when it is entered.
proc leak_explore {m} {
    set cur [dict get $m init]
    set bits [dict get $m bits]
    set steps {}
    foreach st [dict get $m initsteps] {
        set prev $cur
        dict set cur {*}$st
        set bits [{*}[dict get $m next] $prev $cur $bits]
        lappend steps $st
    }
    set visited [dict create [list $cur $bits] 1]
    set order [list [list [llength $steps] $cur $bits]]
    while {[set found [leak_nearest $m $cur $bits $visited]] ne ""} {
        lassign $found cur bits path
        lappend steps {*}$path
        dict set visited [list $cur $bits] 1
        lappend order [list [llength $steps] $cur $bits]
    }
    return [list $steps $order]
}

# the nearest state not yet visited, by breadth-first single-pin toggles: {cur bits path} or ""
proc leak_nearest {m cur bits visited} {
    set queue [list [list $cur $bits {}]]
    set seen [dict create [list $cur $bits] 1]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        lassign $node nc nb path
        foreach p [dict get $m pins] {
            set nx $nc
            dict set nx $p [expr {1 - [dict get $nc $p]}]
            set nb2 [{*}[dict get $m next] $nc $nx $nb]
            set key [list $nx $nb2]
            if {[dict exists $seen $key]} continue
            dict set seen $key 1
            set np [concat $path [list [list $p [dict get $nx $p]]]]
            if {![dict exists $visited $key]} { return [list $nx $nb2 $np] }
            lappend queue [list $nx $nb2 $np]
        }
    }
    return ""
}

# every input's value in a state: cur and the derived (complementary) pins
proc leak_inputs {m cur} {
    foreach {b src} [dict get $m derived] { dict set cur $b [expr {1 - [dict get $cur $src]}] }
    return $cur
}

# the state as Liberty `when` terms: every input (sorted), then every output, as pin or !pin
proc leak_terms {m cur bits} {
    set in [leak_inputs $m $cur]
    set terms [lmap p [lsort [dict keys $in]] {string cat [expr {[dict get $in $p] ? "" : "!"}] $p}]
    foreach {o lv} [{*}[dict get $m outputs] $cur $bits] { lappend terms [expr {$lv ? "" : "!"}]$o }
    return $terms
}

# input waveforms: every pin of the model, one step every H ns
proc leak_sources {m steps H} {
    set src [dict create]
    dict for {p v} [dict get $m init] { dict set src $p [list $v {}] }
    set i 0
    foreach st $steps {
        lassign $st p v
        set l [dict get $src $p]
        lset l 1 end+1 [list [expr {[incr i]*$H}] $v]
        dict set src $p $l
    }
    foreach {b s} [dict get $m derived] {
        lassign [dict get $src $s] v0 edges
        dict set src $b [list [expr {1-$v0}] [lmap e $edges {list [lindex $e 0] [expr {1-[lindex $e 1]}]}]]
    }
    return $src
}

# The leakage part of a session deck: every state in turn, outputs loaded with 1 fF, gmin and
# gear for this transient only; per state RES L.<terms joined by .> with the supply power (nW)
# over the last tenth of its hold and over the tenth before, and each output's mean voltage over
# the last tenth
proc leak_deck {m vdd} {
    lassign [leak_explore $m] steps order
    set H $::leak_hold
    set outs [lmap {o lv} [{*}[dict get $m outputs] [dict get $m init] [dict get $m bits]] {set o}]
    set t "* ---- leakage: [llength $order] states, each held [s $H] s\n"
    append t [alter_sources [leak_sources $m $steps $H] [expr {0.05/0.6}] $vdd s12]
    foreach o $outs { append t "alter c_[string tolower $o] = 1e-15\n" }
    # the largest step, a fiftieth of a hold (five steps per averaging tenth); the transitions
    # take small steps (PWL breakpoints)
    set st [s [expr {$H/50.0}]]
    append t "option method=gear\noption gmin=$::leak_gmin\n"
    append t "tran $st [s [expr {([llength $steps] + 1)*$H}]] 0 $st\n"
    foreach state $order {
        lassign $state n cur bits
        set te [expr {($n + 1)*$H}]
        append t "meas tran m_l avg i(vdd) from=[s [expr {$te - 0.1*$H}]] to=[s $te]\n"
        append t "meas tran m_k avg i(vdd) from=[s [expr {$te - 0.2*$H}]] to=[s [expr {$te - 0.1*$H}]]\n"
        append t "let m_p = -m_l*$vdd*1e9\nlet m_q = -m_k*$vdd*1e9\n"
        set lv ""
        foreach o $outs {
            append t "let m_v = -1\nmeas tran m_v avg v([string tolower $o]) from=[s [expr {$te - 0.1*$H}]] to=[s $te]\nlet m_v_[string tolower $o] = m_v\n"
            append lv " \$&m_v_[string tolower $o]"
        }
        append t "echo RES L.[join [leak_terms $m $cur $bits] .] \$&m_p \$&m_q$lv\n"
    }
    append t "destroy all\noption gmin=$::spice_gmin\noption method=trap\n"
    return $t
}

# {when nW} per state from the results r, each checked: settled (the last tenth of the hold within
# leak_settle of the tenth before) and every output within 10 % of VDD of its level
proc leak_values {m r vdd} {
    lassign [leak_explore $m] steps order
    set vals {}
    foreach state $order {
        lassign $state n cur bits
        set terms [leak_terms $m $cur $bits]
        set v [need $r L.[join $terms .]]
        lassign $v p q
        if {abs($p - $q) > $::leak_settle*abs($p)} {
            error "leakage [join $terms &]: not settled, [format %.5g $q] then [format %.5g $p] nW over the last two tenths of its [s $::leak_hold] s hold (limit [expr {100*$::leak_settle}] %)"
        }
        foreach {o lv} [{*}[dict get $m outputs] $cur $bits] x [lrange $v 2 end] {
            if {$x eq "" || abs($x - $lv*$vdd) > 0.1*$vdd} {
                error "leakage [join $terms &]: $o at $x V over the end of the hold, not at $lv"
            }
        }
        lappend vals [list [join $terms &] $p]
    }
    return $vals
}

# Liberty text: a leakage_power group per state and cell_leakage_power, their mean
proc leak_groups {vals} {
    set t ""
    set tot 0.0
    foreach wv $vals {
        lassign $wv when p
        append t "        leakage_power () {\n            value : [fmt $p];\n            when : \"$when\";\n        }\n"
        set tot [expr {$tot + $p}]
    }
    append t "        cell_leakage_power : [fmt [expr {$tot/[llength $vals]}]];\n"
    return $t
}
