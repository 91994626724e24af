# ORFS PRE_FLOORPLAN_TCL: every instance of the block is placed by hand in the Verilog. The
# floorplan's eliminate_dead_logic would remove a pgen whose pulse outputs only feed clock pins
# through cells without a timing arc, so keep every instance for that step (lifted again in
# post_floorplan.tcl: dont_touch would make PDN skip the cells' power pins and break CTS).
foreach inst [get_cells *] { set_dont_touch $inst }
