# The per-cell checks, written once: used by flow/check_cell.tcl (make check), the lab graders
# (labs/*/check.tcl) and the damage harness (tests/faults/). Each check returns
# {status detail} with status ok or FAIL; nothing here raises on a bad layout.
set ::flowdir [file dirname [file normalize [info script]]]
set ::repo [file dirname $::flowdir]
source [file join $::flowdir guard.tcl]
source [file join $::flowdir corners.tcl]
source [file join $::flowdir spec.tcl]
source [file join $::flowdir arrange.tcl]
source [file join $::flowdir klayout_drc.tcl]
source [file join $::flowdir lvs.tcl]

# run one of the Magic batch scripts in flow/ with env settings (flow/guard.tcl: hang guard)
proc magic_run {script mag out} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(MAG) [file normalize $mag]
    set ::env(MAGPATH) [list [file join $::repo tech] [file dirname [file normalize $mag]]]
    set ::env(OUT) [file normalize $out]
    set ::env(OUTDIR) [file normalize $out]
    set log [file normalize $out].log
    if {[catch {exec timeout $::hang_guard magic -dnull -noconsole -rcfile $rc \
                    [file join $::flowdir $script] < /dev/null >& $log} msg]} {
        return "magic $script: $msg"
    }
    return ""
}

proc last_count {report key} {
    if {![file exists $report]} { return -1 }
    set f [open $report r]; set text [read $f]; close $f
    if {[regexp "$key (\\d+)" $text -> n]} { return $n }
    return -1
}

# parent layouts (cell between taps; abutment array) in dir
proc make_arrangements {mag dir} {
    arrange $mag [file join $::repo tech inpulse__tap_1.mag] $dir
    set cell [file rootname [file tail $mag]]
    # the parents must find the cell under test where it is, not under cells/
    if {[file normalize [file dirname $mag]] ne [file normalize $dir]} {
        file copy -force $mag [file join $dir $cell.mag]
    }
}

proc check_magic_drc {mag dir which} {
    set cell [file rootname [file tail $mag]]
    set parent [file join $dir ${cell}_$which.mag]
    set rpt [file join $dir drc_$which.rpt]
    file delete $rpt
    set err [magic_run magic_drc.tcl $parent $rpt]
    set n [last_count $rpt drc_errors]
    if {$n < 0} { return [list FAIL "Magic DRC ($which) did not run $err"] }
    return [list [expr {$n == 0 ? "ok" : "FAIL"}] "Magic DRC full, $which: $n errors[rule_counts $rpt {^(\d+) .*\(([^()]+)\)$}]"]
}

# " (rule n, ...)" from a DRC report's "<n> <text>" lines (the rule name as pattern's second
# group), "" when there is none
proc rule_counts {report pattern} {
    if {![file exists $report]} { return "" }
    set f [open $report r]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines { if {[regexp $pattern $l -> n rule]} { lappend out "$rule $n" } }
    return [expr {[llength $out] ? " ([join $out {, }])" : ""}]
}

proc write_gds {mag dir which} {
    set cell [file rootname [file tail $mag]]
    set gds [file join $dir ${cell}_$which.gds]
    set parts [file join $dir ${cell}_$which.cells.gds]
    file delete $gds $parts
    magic_run gds_cells.tcl [file join $dir ${cell}_$which.mag] $parts
    if {![file exists $parts]} { return $gds }
    catch {exec timeout $::hang_guard klayout -b -r [file join $::flowdir place_gds.py] \
               -rd mag=[file normalize [file join $dir ${cell}_$which.mag]] \
               -rd cells=[file normalize $parts] -rd out=[file normalize $gds] >& $gds.log}
    return $gds
}

proc check_klayout_drc {mag dir which} {
    set cell [file rootname [file tail $mag]]
    set gds [write_gds $mag $dir $which]
    if {![file exists $gds]} { return [list FAIL "KLayout DRC ($which): no GDS written"] }
    if {[catch {klayout_drc $gds ${cell}_$which [file join $dir kl_$which.rpt]} n]} {
        return [list FAIL "KLayout DRC ($which) did not run: $n"]
    }
    return [list [expr {$n == 0 ? "ok" : "FAIL"}] "KLayout sky130A_mr.drc, $which: $n errors[rule_counts [file join $dir kl_$which.rpt] {^(\d+) (\S+)$}]"]
}

# the cell's GDS layers inside the template bands (flow/template_check.py), on the cell as the
# taps arrangement's GDS holds it (check_klayout_drc taps writes it first)
proc check_template {mag dir} {
    set cell [file rootname [file tail $mag]]
    set gds [file join $dir ${cell}_taps.cells.gds]
    if {![file exists $gds]} { return [list FAIL "template: no GDS of the cell ($gds)"] }
    catch {exec klayout -b -r [file join $::flowdir template_check.py] -rd gds=[file normalize $gds] -rd cell=$cell 2>@1} out
    set lines [split [string trim $out] \n]
    set bad [lsearch -all -inline $lines "template FAIL *"]
    if {[llength $bad]} { return [list FAIL "[string range [lindex $bad 0] 9 end] ([llength $bad] rules)"] }
    if {[set ok [lsearch -inline $lines "template ok *"]] eq ""} { return [list FAIL "template check did not run: [lindex $lines end]"] }
    return [list ok [string range $ok 12 end]]
}

# the committed .mag equals what its placement script writes (flow/rebuild.tcl)
proc check_rebuild {cell} {
    catch {exec tclsh [file join $::flowdir rebuild.tcl] $cell 2>@1} out
    set line [lindex [split [string trim $out] \n] end]
    if {![regexp {^rebuild (ok|FAIL) (.*)$} $line -> status detail]} { return [list FAIL "rebuild did not run: $line"] }
    return [list $status $detail]
}

proc extract_cell {mag dir} {
    set cell [file rootname [file tail $mag]]
    foreach f [glob -nocomplain [file join $dir $cell.*spice]] { file delete $f }
    return [magic_run extract.tcl $mag $dir]
}

proc check_lvs {mag dir cdl cell} {
    set lay [file join $dir [file rootname [file tail $mag]].lvs.spice]
    if {![file exists $lay]} { return [list FAIL "LVS: no extracted netlist"] }
    set r [run_lvs $lay $cdl $cell [file join $dir lvs.rpt]]
    return [list [expr {$r eq "ok" ? "ok" : "FAIL"}] "LVS against [file tail $cdl]: $r"]
}

proc check_function {cell corner netlist {workdir ""}} {
    if {![file exists $netlist]} { return [list FAIL "function $corner: no extracted netlist"] }
    if {[catch {func_test $cell $corner $netlist $workdir} errors]} {
        return [list FAIL "function $corner: $errors"]
    }
    if {[llength $errors]} {
        return [list FAIL "function $corner: [llength $errors] mismatches, first: [lindex $errors 0]"]
    }
    return [list ok "function $corner: extracted netlist matches the Verilog model"]
}

proc write_lef {mag out} {
    file delete $out
    magic_run lef.tcl $mag $out
    return [file exists $out]
}

# pin shapes of a LEF as a dict pin -> sorted list of "layer x0 y0 x1 y1"
proc lef_pin_shapes {lef} {
    set f [open $lef r]; set text [read $f]; close $f
    set shapes [dict create]
    set pin ""; set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} { dict set shapes $pin {}; continue }
        if {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} { set pin ""; continue }
        if {$pin eq ""} continue
        if {[regexp {^\s*LAYER\s+(\S+)} $line -> layer]} continue
        if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b c d]} {
            dict lappend shapes $pin "$layer $a $b $c $d"
        }
    }
    dict for {p l} $shapes { dict set shapes $p [lsort $l] }
    return $shapes
}

# committed LEF pins must be exactly the shapes the layout gives
proc check_lef {mag dir committed} {
    set cell [file rootname [file tail $mag]]
    set fresh [file join $dir $cell.lef]
    if {![write_lef $mag $fresh]} { return [list FAIL "LEF: Magic wrote none"] }
    if {![file exists $committed]} { return [list FAIL "LEF: no committed $committed"] }
    set a [lef_pin_shapes $committed]
    set b [lef_pin_shapes $fresh]
    foreach p [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $p]} { return [list FAIL "LEF: pin $p missing from [file tail $committed]"] }
        if {![dict exists $b $p]} { return [list FAIL "LEF: pin $p not in the layout"] }
        if {[dict get $a $p] ne [dict get $b $p]} {
            return [list FAIL "LEF: pin $p shapes differ from the layout"]
        }
    }
    return [list ok "LEF: [dict size $a] pins, every shape equals the layout's"]
}

# SIZE on the site grid, one row high, SITE unithd and the expected CLASS (a tap: CORE WELLTAP)
proc check_lef_size {lef {class CORE}} {
    set f [open $lef r]; set text [read $f]; close $f
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $text -> w h]} { return [list FAIL "LEF: no SIZE"] }
    set sites [expr {$w / 0.46}]
    set got [expr {[regexp {CLASS ([^;]*[^ ;]) ;} $text -> cl] ? $cl : ""}]
    set ok [expr {abs($sites - round($sites)) < 1e-6 && abs($h - 2.72) < 1e-6
                  && [regexp {SITE unithd} $text] && $got eq $class}]
    return [list [expr {$ok ? "ok" : "FAIL"}] "LEF: SIZE $w BY $h ([format %.2f $sites] sites), SITE unithd, CLASS $got (expected $class)"]
}

# every signal pin holds an mcon position on a horizontal met1 track (flow/pingrid.tcl)
proc check_pingrid {lef} {
    catch {exec tclsh [file join $::flowdir pingrid.tcl] $lef 2>@1} out
    set line [lindex [split [string trim $out] \n] 0]
    if {![regexp {^pingrid (ok|FAIL) (.*)$} $line -> status detail]} { return [list FAIL "pin grid check did not run: $line"] }
    return [list $status $detail]
}

proc cell_sites {mag} {
    return [expr {[mag_width $mag] / 92.0}]
}

# the committed LEF must equal the regenerated one, byte for byte
proc check_file_equal {fresh committed what} {
    if {![file exists $fresh] || ![file exists $committed]} { return [list FAIL "$what: missing file"] }
    set f [open $fresh r]; set a [read $f]; close $f
    set f [open $committed r]; set b [read $f]; close $f
    return [list [expr {$a eq $b ? "ok" : "FAIL"}] "$what: [file tail $committed] [expr {$a eq $b ? "equals" : "differs from"}] the regenerated file"]
}

# run a check script and append its wall time to the detail
proc timed_check {script} {
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    return [list [lindex $r 0] "[lindex $r 1] ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"]
}

proc write_results {path cell results} {
    set f [open $path w]
    foreach {name r} $results { puts $f "$name [lindex $r 0] [lindex $r 1]" }
    close $f
    foreach {name r} $results { puts "$cell $name [lindex $r 0] [lindex $r 1]" }
}

# only nfet_01v8 and pfet_01v8_hvt devices in the extraction
proc check_devices {netlist} {
    if {![file exists $netlist]} { return [list FAIL "devices: no extracted netlist"] }
    set f [open $netlist r]; set text [read $f]; close $f
    set models [lsort -unique [regexp -all -inline {sky130_fd_pr__\w+} $text]]
    set bad [lsearch -all -inline -not -regexp $models {^sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt)$}]
    set n [regexp -all -line {^X\S+ .*sky130_fd_pr__} $text]
    if {[llength $bad]} { return [list FAIL "devices: not allowed: $bad"] }
    return [list ok "devices: $n transistors, models $models"]
}
