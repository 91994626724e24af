# Magic on the merged block GDS: DRC full count and an LVS extraction. env: GDS, TOP, OUTDIR
set out [file normalize $env(OUTDIR)]
cd $out
gds flatglob *__fill_*
gds flatglob *_fill*
gds read $env(GDS)
load $env(TOP)
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n 0
set f [open [file join $out magic_drc.rpt] w]
foreach {why boxes} [drc listall why] {
    puts $f "[llength $boxes] $why"
    incr n [llength $boxes]
}
puts $f "drc_errors $n"
close $f
extract path $out
extract do local
extract all
ext2spice lvs
ext2spice -o [file join $out $env(TOP).lvs.spice]
quit -noprompt
