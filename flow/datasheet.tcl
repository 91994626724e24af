# One-page datasheet per cell: docs/datasheets/<cell>.md (+ <cell>.png rendered from the built GDS).
# usage: tclsh flow/datasheet.tcl CELL     (needs lib/liberty/<cell>__{tt,ss}*.lib and lib/lef/<cell>.lef)
source [file join [file dirname [file normalize [info script]]] guard.tcl]
set flowdir [file dirname [file normalize [info script]]]
set repo [file dirname $flowdir]
source [file join $flowdir spec.tcl]
source [file join $flowdir liberty_read.tcl]
source [file join $flowdir arrange.tcl]
source [file join $flowdir char charlib.tcl]

proc first_comment {path} {
    set f [open $path r]; set t [read $f]; close $f
    regexp -line {^# (.*)$} $t -> c
    return $c
}
proc transistors {cdl} {
    set f [open $cdl r]; set t [read $f]; close $f
    return [regexp -all -line {^X\S*\s.*sky130_fd_pr__} $t]
}
proc lef_pins {lef} {
    set f [open $lef r]; set t [read $f]; close $f
    set pins {}
    foreach {- name dir} [regexp -all -inline {PIN (\S+)\s+DIRECTION (\S+) ;} $t] { lappend pins $name $dir }
    return $pins
}
proc dict_or {d k} { return [expr {[dict exists $d $k] ? [dict get $d $k] : ""}] }
proc ns {v} {
    if {$v eq ""} { return - }
    if {abs($v) < 0.01 && $v != 0} { return [format %.3g $v] }
    return [format %.3f $v]
}

proc corner_numbers {lib c} {
    set t [lib_text $lib]
    set ck [dict get $c clock]
    lassign [dict get $c outputs] o
    set type [dict get $c type]
    set edge [expr {$type eq "ff" ? "rising" : "falling"}]
    set og [pin_group $t $o]
    set arc [timing_group $og $ck rising_edge]
    set mpw [timing_group [pin_group $t $ck] $ck min_pulse_width]
    # clock pin energy: rise + fall internal energy at the middle slew
    set cg [pin_group $t $ck]
    set e [expr {[table_value $cg rise_power 0 2] + [table_value $cg fall_power 0 2]}]
    set r [dict create \
        rise [table_value $arc cell_rise 2 2] fall [table_value $arc cell_fall 2 2] \
        mpw [table_at [lib_table $mpw rise_constraint] 0.15] clk_energy $e \
        leak [lib_scalar $t cell_leakage_power] area [lib_scalar $t area]]
    # a pulsed latch's transparent arc (data edge while the clock is high)
    set darc [timing_group $og [dict get $c data] combinational]
    if {$darc ne ""} {
        dict set r drise [table_value $darc cell_rise 2 2]
        dict set r dfall [table_value $darc cell_fall 2 2]
    }
    dict set r maxcap [lib_scalar $og max_capacitance]
    # delay slope against load at the middle slew, between the middle and the largest load
    set li [table_index $arc cell_rise 2]
    set l0 [lindex $li 2]; set l1 [lindex $li end]
    foreach d {rise fall} {
        dict set r slope_$d [expr {([table_value $arc cell_$d 2 end] - [table_value $arc cell_$d 2 2])/($l1 - $l0)}]
    }
    dict set r slope_loads [format "%g-%g fF" [expr {1000*$l0}] [expr {1000*$l1}]]
    # setup/hold of the data pin and of the pins characterized in side runs (scan SI, SE; enable DE)
    foreach p [constrained_pins $c] {
        set dg [pin_group $t $p]
        set su [timing_group $dg $ck setup_$edge]
        set ho [timing_group $dg $ck hold_$edge]
        foreach {k g tb} [list su_r $su rise_constraint su_f $su fall_constraint ho_r $ho rise_constraint ho_f $ho fall_constraint] {
            dict set r $k.$p [table_at [lib_table $g $tb] 0.15 0.15]
        }
    }
    return $r
}
# index_<n> values of a table in a timing group
proc table_index {group table n} {
    if {[set body [table_body $group $table]] eq ""} { return {} }
    if {![regexp "index_$n\\(\"(\[^\"\]*)\"\\)" $body -> v]} { return {} }
    return [lmap x [split $v ,] {string trim $x}]
}
proc constrained_pins {c} {
    # a pulse generator has no data pin and no setup or hold
    if {[dict get $c type] eq "pulse"} { return {} }
    set side [expr {[dict exists $c side] ? [dict keys [dict get $c side]] : {}}]
    set enable [expr {[dict exists $c enable] ? [list [dict get $c enable]] : {}}]
    return [concat [list [dict get $c data]] $side $enable]
}

# picture of the cell from its GDS view (build/gds/<cell>.gds, make gds)
proc render_png {cell} {
    set gds [file join build gds $cell.gds]
    if {![file exists $gds]} { puts "no $gds: picture not updated"; return }
    set lyp [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    exec timeout $::hang_guard klayout -zz -r [file join $::flowdir render.py] -rd gds=$gds -rd cell=$cell \
        -rd png=[file join docs datasheets $cell.png] -rd lyp=$lyp
}

proc datasheet {cell} {
    set spec [load_spec $cell]
    set c [char_settings $spec tt_025C_1v80]
    set tt [corner_numbers [file join lib liberty ${cell}__tt_025C_1v80.lib] $c]
    set ss [corner_numbers [file join lib liberty ${cell}__ss_100C_1v60.lib] $c]
    lassign [spec_get $spec kit_ref {"" 0}] kit kitsites
    set sites [expr {round([mag_width [file join cells $cell $cell.mag]] / 92.0)}]
    set o [lindex [dict get $c outputs] 0]
    set ck [dict get $c clock]
    set md "# $cell\n\n[first_comment [file join cells $cell spec.tcl]]\n\n"
    append md "!\[layout\]($cell.png)\n\n"
    append md "| | |\n|---|---|\n"
    append md "| transistors | [transistors [file join cells $cell $cell.cdl]] (nfet_01v8, pfet_01v8_hvt) |\n"
    append md [format "| area | %d sites, %.3f um2 |\n" $sites [dict get $tt area]]
    if {$kit ne ""} { append md [format "| nearest kit cell | %s, %d sites (ours %.0f %%) |\n" $kit $kitsites [expr {100.0*$sites/$kitsites}]] }
    append md "\n## Pins\n\n| pin | direction | capacitance at tt (pF) |\n|---|---|---|\n"
    set ttlib [lib_text [file join lib liberty ${cell}__tt_025C_1v80.lib]]
    foreach {p d} [lef_pins [file join lib lef $cell.lef]] {
        set cap [expr {$d eq "INPUT" ? [lib_scalar [pin_group $ttlib $p] capacitance] : ""}]
        append md "| $p | [string tolower $d] | $cap |\n"
    }
    append md "\n## Timing and power (Liberty, slew 0.15 ns, load 0.012 pF; constraints and pulse width at slews 0.15/0.15 ns, interpolated as STA does)\n\n"
    append md "| | tt 25 C 1.80 V | ss 100 C 1.60 V |\n|---|---|---|\n"
    set rows [list rise "$ck -> $o rise (ns)" fall "$ck -> $o fall (ns)" \
        slope_rise "$ck -> $o rise, slope [dict get $tt slope_loads] (ns/pF = ps/fF)" \
        slope_fall "$ck -> $o fall, slope [dict get $tt slope_loads] (ns/pF = ps/fF)"]
    if {[dict exists $tt drise]} {
        set d [dict get $c data]
        lappend rows drise "$d -> $o rise while $ck is high (ns)" dfall "$d -> $o fall while $ck is high (ns)"
    }
    lappend rows maxcap "$o max_capacitance (pF; max_transition 1.5 ns)"
    foreach p [constrained_pins $c] {
        lappend rows su_r.$p "setup, $p rising (ns)" su_f.$p "setup, $p falling (ns)" \
            ho_r.$p "hold, $p rising (ns)" ho_f.$p "hold, $p falling (ns)"
    }
    foreach {k label} [list {*}$rows \
        mpw "min pulse width $ck (ns)" clk_energy "$ck energy per cycle, internal (pJ)" leak "leakage, mean of states (nW)"] {
        append md "| $label | [ns [dict_or $tt $k]] | [ns [dict_or $ss $k]] |\n"
    }
    set notes [spec_get $spec datasheet_notes ""]
    if {$notes ne ""} { append md "\n## What the user must guarantee\n\n$notes\n" }
    append md "\nGenerated by flow/datasheet.tcl from lib/liberty and lib/lef; figures from the project's own ngspice runs on the R+C extraction.\n"
    file mkdir [file join docs datasheets]
    render_png $cell
    set f [open [file join docs datasheets $cell.md] w]; puts -nonewline $f $md; close $f
}

if {[info script] eq $argv0} { cd $repo; datasheet [lindex $argv 0] }
