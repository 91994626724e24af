# netgen LVS of the merged block: Magic's extraction against the powered gate-level netlist,
# with the kit's spice netlists and our hand-written CDL as the cell library.
# env: LAYOUT, POWERED, TOP, CDLS (space-separated), REPORT
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set c1 [readnet spice $env(LAYOUT)]
set c2 [readnet spice $kit]
foreach cdl $env(CDLS) { readnet spice $cdl $c2 }
readnet verilog $env(POWERED) $c2
lvs "$c1 $env(TOP)" "$c2 $env(TOP)" $setup $env(REPORT)
quit
