# Shared by the Magic batch scripts: load env(MAG) with env(MAGPATH) (space-separated dirs) on the search path.
proc load_top {} {
    set mag $::env(MAG)
    if {[info exists ::env(MAGPATH)]} {
        foreach d $::env(MAGPATH) { addpath [file normalize $d] }
    }
    addpath [file dirname [file normalize $mag]]
    set top [file rootname [file tail $mag]]
    load $top
    select top cell
    return $top
}
