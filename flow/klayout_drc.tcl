# Runs the kit's KLayout deck (feol, beol, offgrid) on a GDS and counts the errors.
# usage: tclsh flow/klayout_drc.tcl GDS TOPCELL REPORT_TXT
# REPORT_TXT gets one line per violated rule and a last line "klayout_errors N".
source [file join [file dirname [file normalize [info script]]] guard.tcl]
proc lyrdb_counts {lyrdb} {
    set f [open $lyrdb r]; set text [read $f]; close $f
    set counts [dict create]
    set items [regexp -all {<item>} $text]
    foreach {- cat} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)\s*<category>'?([^<']*)'?</category>} $text] {
        dict incr counts $cat
    }
    # every item must have been read into a category
    set n 0
    dict for {c k} $counts { incr n $k }
    if {$n != $items} { dict set counts unparsed_items [expr {$items - $n}] }
    return $counts
}

proc klayout_drc {gds top report} {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set lyrdb [file normalize $report].lyrdb
    file delete $lyrdb
    exec timeout $::hang_guard klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
        -rd report=$lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >& $lyrdb.log
    if {![file exists $lyrdb]} { error "klayout wrote no report for $gds" }
    set counts [lyrdb_counts $lyrdb]
    set total 0
    set f [open $report w]
    dict for {cat n} $counts { puts $f "$n $cat"; incr total $n }
    puts $f "klayout_errors $total"
    close $f
    return $total
}

if {[info script] eq $argv0} { puts [klayout_drc {*}$argv] }
