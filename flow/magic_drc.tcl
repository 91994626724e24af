# Magic DRC, style drc(full), of one cell. env: MAG (path to .mag), MAGPATH, OUT (report file)
# The report's last line is "drc_errors N".
proc drc_error_count {} {
    set n 0
    foreach {why boxes} [drc listall why] { incr n [llength $boxes] }
    return $n
}
proc write_drc_report {path} {
    set f [open $path w]
    foreach {why boxes} [drc listall why] {
        puts $f "[llength $boxes] $why"
        foreach b $boxes { puts $f "    $b" }
    }
    puts $f "drc_errors [drc_error_count]"
    close $f
}
source [file join [file dirname [info script]] magic_common.tcl]
load_top
drc style drc(full)
drc on
drc check
drc catchup
write_drc_report $env(OUT)
quit -noprompt
