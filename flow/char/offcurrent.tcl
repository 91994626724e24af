# Off-current of one nfet_01v8 and one pfet_01v8_hvt (the sizes of our cells' devices) in the
# characterization models at one corner, at ngspice's default gmin and at the leakage part's
# (charlib.tcl leak_gmin). Gate off, the drain across the corner's VDD, every terminal on its own
# source, DC operating point. One ngspice session.
#
# usage: tclsh flow/char/offcurrent.tcl <corner> [temperature C, "" = the corner's] [workdir]
#   prints per gmin: OFF <gmin> <device> supply <pA> channel <pA> bulk <pA>
#     supply: drawn from VDD; channel: through the channel (source current); bulk: through the
#     bulk terminal (drain junction, GIDL and gmin)
source [file join [file dirname [file normalize [info script]]] charlib.tcl]

set ::off_devices {
    nfet {sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 pd=0.93 as=0.091 ps=0.93}
    pfet {sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7}
}

proc off_deck {corner temp} {
    lassign [dict get $::char_corners $corner] sec ctemp vdd
    set t "* off-current of single devices at $corner, $temp C (flow/char/offcurrent.tcl)\n"
    append t ".lib \"[model_lib]\" $sec\n.temp $temp\n"
    # nfet: drain at VDD, the rest at 0; pfet: drain at 0, the rest at VDD
    foreach {dev on} {nfet 0 pfet 1} {
        set hi [expr {$on ? 0 : $vdd}]
        set lo [expr {$on ? $vdd : 0}]
        foreach {term v} [list d $hi g $lo s $lo b $lo] { append t "v${term}_$dev ${term}_$dev 0 $v\n" }
        append t "x_$dev d_$dev g_$dev s_$dev b_$dev [dict get $::off_devices $dev]\n"
    }
    append t ".control\n"
    foreach g [list $::spice_gmin $::leak_gmin] {
        append t "option gmin=$g\nop\n"
        append t "echo RES OFF.$g \$&i(vd_nfet) \$&i(vs_nfet) \$&i(vb_nfet) \$&i(vs_pfet) \$&i(vb_pfet) \$&i(vd_pfet)\n"
    }
    append t "echo RES DONE 1\nquit\n.endc\n.end\n"
    return $t
}

# gmin -> device -> {supply channel bulk} (pA, as magnitudes drawn from the supply side)
proc off_currents {log} {
    set r [parse_results $log]
    if {![dict exists $r DONE]} { error "ngspice did not finish, see $log" }
    set out [dict create]
    dict for {key v} $r {
        if {![regexp {^OFF\.(.*)$} $key -> g]} continue
        lassign [lmap x $v {expr {$x*1e12}}] nd ns nb ps pb pd
        dict set out $g nfet [list [expr {-$nd}] $ns $nb]
        dict set out $g pfet [list [expr {-($ps + $pb)}] [expr {-$ps}] [expr {-$pb}]]
    }
    return $out
}

# 1 if the gmin a run used conducts less than a tenth of the nfet's own channel current: its bulk
# current (drain junction, GIDL and gmin across the junction) is then below 10 % of the channel's
proc gmin_negligible {cur} {
    lassign [dict get $cur nfet] supply channel bulk
    return [expr {$bulk < 0.1*$channel}]
}

proc offcurrent {corner temp dir} {
    file mkdir $dir
    set f [open [file join $dir off.sp] w]; puts -nonewline $f [off_deck $corner $temp]; close $f
    run_ngspice $dir off.sp off.log
    set res [off_currents [file join $dir off.log]]
    dict for {g devs} $res {
        dict for {dev v} $devs {
            lassign $v supply channel bulk
            puts [format "OFF %s %s supply %.4g channel %.4g bulk %.4g pA" $g $dev $supply $channel $bulk]
        }
    }
    return $res
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        puts stderr "usage: tclsh flow/char/offcurrent.tcl <corner> \[temperature C\] \[workdir\]"
        exit 2
    }
    set corner [lindex $argv 0]
    set temp [lindex $argv 1]
    if {$temp eq ""} { set temp [lindex [dict get $::char_corners $corner] 1] }
    set dir [expr {[llength $argv] > 2 ? [lindex $argv 2] : [file join $::repo_dir build leak off_$corner]}]
    offcurrent $corner $temp $dir
}
