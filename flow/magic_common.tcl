# Shared by the Magic batch scripts: load env(MAG) with env(MAGPATH) (space-separated dirs) on the search path.
proc load_top {} {
    # batch runs only read the sources; with file locking on, a second Magic that opens a .mag
    # while another one holds it gets it read-only ("locked by another user") and cannot save
    # its damaged copy under make -j
    locking disable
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
