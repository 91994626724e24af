# Re-simulates one arc of a Liberty file freshly and compares it with the table:
# clock -> first output, rising output, at the middle point of the cell_rise table.
# usage: tclsh flow/char/resim.tcl <cell> <lib>
# exits 0 when the fresh delay is within 10 % of the table value, 1 otherwise.
# Uses the same inputs as char.tcl (build/<cell>/<cell>.pex.spice, cells/<cell>/spec.tcl, or
# env CHAR_PEX / CHAR_SPEC); the corner is the Liberty's default_operating_conditions.
# scratch: build/char/resim/<cell>/
source [file join [file dirname [file normalize [info script]]] char.tcl]

proc lib_arc {lib o clock} {
    set f [open $lib r]; set text [read $f]; close $f
    if {![regexp {default_operating_conditions : "([^"]+)"} $text -> corner]} {
        error "no default_operating_conditions in $lib"
    }
    set i [string first "pin (\"$o\")" $text]
    if {$i < 0} { error "no pin $o in $lib" }
    set text [string range $text $i end]
    # the timing group of the clock arc
    set j [string first "related_pin : \"$clock\";\n                timing_type : \"rising_edge\"" $text]
    if {$j < 0} { error "no rising_edge arc from $clock to $o in $lib" }
    set text [string range $text $j end]
    if {![regexp {cell_rise \([^)]*\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\((.*?)\);} $text -> i1 i2 vals]} {
        error "no cell_rise table for $clock -> $o"
    }
    set i1 [split [string map {" " ""} $i1] ,]
    set i2 [split [string map {" " ""} $i2] ,]
    set rows {}
    foreach {- row} [regexp -all -inline {"([^"]+)"} $vals] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    return [list $corner $i1 $i2 $rows]
}

proc resim {cell lib} {
    set spec [read_spec $cell]
    lassign [dict get [dict create {*}[char_settings $spec tt_025C_1v80]] outputs] o pol
    set c0 [char_settings $spec tt_025C_1v80]
    set clock [dict get $c0 clock]
    lassign [lib_arc $lib $o $clock] corner i1 i2 rows
    set c [char_settings $spec $corner]
    set a [expr {[llength $i1]/2}]
    set b [expr {[llength $i2]/2}]
    set slew [lindex $i1 $a]
    set load [lindex $i2 $b]
    set table [lindex $rows $a $b]
    set cl [format %.4e [expr {$load*1e-12}]]
    set key [list $corner $slew $load [pex_file $cell] [file mtime [pex_file $cell]]]
    if {[set fresh [reused_fresh $cell $key]] ne ""} {
        return [resim_verdict $cell $corner $clock $o $slew $load $table $fresh]
    }
    if {[dict get $c type] in {pulse sub}} {
        # pulse generators / sub shift register: flow/char/pulse_char.tcl (same first output,
        # same rising output arc from the clock)
        source [file join $::char_dir pulse_char.tcl]
        set fresh [pulse_fresh $cell $corner $c $slew $load]
        keep_fresh $cell $key $fresh
        return [resim_verdict $cell $corner $clock $o $slew $load $table $fresh]
    }
    dict set c slew_index [list $slew]
    dict set c load_index [list $load]
    set pex [pex_file $cell]
    set dir [file join $::repo_dir build char resim $cell]
    file mkdir $dir
    write_deck $cell $corner $c [subckt_ports $pex $cell] $pex [file join $dir resim.sp] {tables}
    run_ngspice $dir resim.sp resim.log
    set r [collect [file join $dir resim.log]]
    # the clock event that raises the output (same rule as in liberty)
    lassign [table_steps $c 1 1] init S0 steps
    lassign [timeline $c $init $S0 $steps 0.1] ev tend
    set k ""
    foreach e $ev {
        lassign $e kk tk pin from to Sb Sa pulse
        if {$pin eq $clock && $Sb >= 0 && $Sb != $Sa && [out_level $pol $Sa] == 1} { set k $kk; break }
    }
    set fresh [expr {1e9*[lindex [need $r D.0.$k.$o $cl] 0]}]
    keep_fresh $cell $key $fresh
    return [resim_verdict $cell $corner $clock $o $slew $load $table $fresh]
}

# The fresh delay of the last run, kept with its key (corner, table point, netlist and its
# mtime) so that fault_halve.tcl judges its damaged copy against the same simulation instead of
# repeating it. Only a caller that sets ::resim_reuse reads it back.
proc fresh_file {cell} { return [file join $::repo_dir build char resim $cell fresh.txt] }
proc keep_fresh {cell key fresh} {
    file mkdir [file dirname [fresh_file $cell]]
    set f [open [fresh_file $cell] w]; puts $f [list $key $fresh]; close $f
}
proc reused_fresh {cell key} {
    if {![info exists ::resim_reuse] || ![file exists [fresh_file $cell]]} { return "" }
    set f [open [fresh_file $cell] r]; lassign [read $f] k fresh; close $f
    return [expr {$k eq $key ? $fresh : ""}]
}

proc resim_verdict {cell corner clock o slew load table fresh} {
    set err [expr {abs($fresh - $table)/$fresh}]
    set ok [expr {$err <= 0.10}]
    puts [format "resim %s %s: %s->%s rise at slew %s ns, load %s pF: table %.4f ns, fresh %.4f ns, error %.1f %% -> %s" \
              $cell $corner $clock $o $slew $load $table $fresh [expr {100*$err}] [expr {$ok ? "PASS" : "FAIL"}]]
    return $ok
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh flow/char/resim.tcl <cell> <lib>"; exit 2 }
    if {[catch {resim {*}$argv} ok]} { puts "FAIL $ok"; exit 1 }
    exit [expr {$ok ? 0 : 1}]
}
