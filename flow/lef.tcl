# LEF of one cell, full pin shapes. env: MAG, MAGPATH, OUT
source [file join [file dirname [info script]] magic_common.tcl]
set top [load_top]
lef write $env(OUT)
quit -noprompt
