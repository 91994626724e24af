# OpenSTA on the routed block at one corner. env: CORNER (tt|ss), INPULSE (repo), RESULTS, REPORT
set corner $env(CORNER)
set kitlib [dict get {tt sky130_fd_sc_hd__tt_025C_1v80.lib ss sky130_fd_sc_hd__ss_100C_1v60.lib} $corner]
set ourtag [dict get {tt tt_025C_1v80 ss ss_100C_1v60} $corner]
read_liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib $kitlib]
foreach lib [lsort [glob [file join $env(INPULSE) lib liberty inpulse__*__$ourtag.lib]]] { read_liberty $lib }
read_verilog [file join $env(RESULTS) 6_final.v]
link_design inpulse_block
read_sdc [file join $env(RESULTS) 6_final.sdc]
read_spef [file join $env(RESULTS) 6_final.spef]
report_worst_slack -max -digits 3 > $env(REPORT).setup
report_worst_slack -min -digits 3 > $env(REPORT).hold
# every endpoint must be constrained (the list goes to a file the run script reads)
check_setup -verbose -unconstrained_endpoints > $env(REPORT).unconstrained
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > $env(REPORT).paths
