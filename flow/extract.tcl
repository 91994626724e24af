# Extraction of one cell into env(OUTDIR): <cell>.lvs.spice (devices and connectivity, for LVS)
# and <cell>.pex.spice (with parasitic R and C, for simulation). env: MAG, MAGPATH, OUTDIR
source [file join [file dirname [info script]] magic_common.tcl]
set out [file normalize $env(OUTDIR)]
file mkdir $out
set top [load_top]
cd $out
extract path $out
extract do local
extract all
ext2spice lvs
ext2spice -o [file join $out $top.lvs.spice]

# parasitic R and C
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice default
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -o [file join $out $top.pex.spice]
quit -noprompt
