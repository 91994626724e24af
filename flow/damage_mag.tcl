# Applies paint/erase operations to a copy of a cell. env: MAG, MAGPATH, OUTDIR,
# OPS (Tcl list of {paint|erase layer x0 y0 x1 y1}, internal units)
source [file join [file dirname [info script]] magic_common.tcl]
set top [load_top]
tech unlock *
snap internal
foreach op $env(OPS) {
    lassign $op verb layer x0 y0 x1 y1
    box $x0 $y0 $x1 $y1
    $verb $layer
}
save [file join $env(OUTDIR) $top]
quit -noprompt
