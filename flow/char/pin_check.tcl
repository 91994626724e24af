# Input pins and event energies of a Liberty file against its session record:
#   pins    every input pin has a capacitance above 0 and an internal_power group, and the clock
#           pin's rise/fall capacitance is the largest of the recorded clock edges that switch no
#           output (every stored state), not the first one
#   energy  every event energy in the record is settled: taken with the leakage of the window's
#           last stretch and of the stretch before, the two agree within 1 % or 1 fJ
# usage: tclsh flow/char/pin_check.tcl pins|energy <cell> <corner> <liberty> <record.res>
# prints "<check> ok|FAIL <detail>", exit 1 on FAIL
set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join [file dirname $here] liberty_read.tcl]

# record -> the RES values of every session, later sessions overriding earlier ones (a table
# refit replaces the first session's table results)
proc record_results {path} {
    set f [open $path r]; set text [read $f]; close $f
    set res [dict create]
    foreach line [split $text \n] {
        if {![string match "RES *" $line]} continue
        set key [lindex $line 1]
        set vals [lrange $line 2 end]
        if {[regexp {^[DEC]\.} $key]} {
            dict set res $key [format %.4e [lindex $vals 0]] [lrange $vals 1 end]
        } else {
            dict set res $key $vals
        }
    }
    return $res
}

proc input_pin_faults {lib} {
    set bad {}
    foreach {- name} [regexp -all -inline {pin \("([^"]+)"\)} $lib] {
        set g [pin_group $lib $name]
        if {![regexp {direction : "input"} $g]} continue
        set cap [lib_scalar $g capacitance]
        if {$cap eq "" || $cap <= 0} { lappend bad "$name: capacitance '$cap'" }
        if {![regexp {internal_power \(\)} $g]} { lappend bad "$name: no internal_power" }
    }
    return $bad
}

# the clock pin's recorded capacitance per edge: the largest over its no-switch events
proc clock_cap_faults {c lib res} {
    set ck [dict get $c clock]
    lassign [table_events $c] arcs ppow
    set cl [format %.4e [expr {[lindex [dict get $c load_index] 0]*1e-12}]]
    set g [pin_group $lib $ck]
    set bad {}
    foreach dir {rise fall} {
        if {![dict exists $ppow $ck.$dir]} continue
        set want [fmt6 [max_charge $res [dict get $ppow $ck.$dir] "" $cl]]
        set got [lib_scalar $g ${dir}_capacitance]
        if {$got ne $want} { lappend bad "$ck ${dir}_capacitance $got, the largest recorded state gives $want" }
    }
    return $bad
}

proc unsettled {res} {
    set bad {}
    dict for {key v} [dict filter $res key E.*] {
        dict for {cl vals} $v {
            if {[llength $vals] < 2} { lappend bad "$key at $cl F: one energy recorded, no settling shown"; continue }
            if {[set why [unsettled_energy $res $key $cl]] ne ""} { lappend bad $why }
        }
    }
    return $bad
}

if {[info script] eq $argv0} {
    lassign $argv what cell corner libpath recpath
    set lib [lib_text $libpath]
    set res [record_results $recpath]
    set c [char_settings [read_spec $cell] $corner]
    if {$what eq "pins"} {
        set bad [input_pin_faults $lib]
        if {[dict get $c type] in {latch ff plat}} { lappend bad {*}[clock_cap_faults $c $lib $res] }
        set ok "every input pin has capacitance and internal power; the clock capacitance is its largest state"
    } else {
        set bad [unsettled $res]
        set ok "[llength [dict keys [dict filter $res key E.*]]] recorded event energies settled"
    }
    if {[llength $bad]} { puts "$what FAIL [llength $bad] faults, first: [lindex $bad 0]"; exit 1 }
    puts "$what ok $ok"
    exit 0
}
