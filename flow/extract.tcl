# Extraction of one cell into env(OUTDIR): <cell>.lvs.spice (devices and connectivity, for LVS)
# and <cell>.pex.spice (with parasitic R and C, for simulation, in the canonical element order
# of flow/netlist.tcl). env: MAG, MAGPATH, OUTDIR
source [file join [file dirname [info script]] magic_common.tcl]
source [file join [file dirname [info script]] netlist.tcl]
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
sort_ext_caps [file join $out $top.ext]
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
# Magic's element order changes from run to run; ngspice's results follow it in the 5th digit
canonical_netlist_file [file join $out $top.pex.spice]
quit -noprompt
