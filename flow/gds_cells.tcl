# GDS of the subcells of a parent layout, without the parent (gds library yes), so that no
# shapes Magic generates at the parent level (its hierarchical implant interaction patches)
# reach the file: the parent is then placed by flow/place_gds.py as a router would place it.
# env: MAG, MAGPATH, OUT
source [file join [file dirname [info script]] magic_common.tcl]
load_top
gds library yes
gds write $env(OUT)
quit -noprompt
