# GDS of one cell (and its subcells; kit cells come from the kit GDS). env: MAG, MAGPATH, OUT
source [file join [file dirname [info script]] magic_common.tcl]
load_top
gds write $env(OUT)
quit -noprompt
