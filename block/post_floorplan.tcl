# ORFS POST_FLOORPLAN_TCL: lift the dont_touch set in pre_floorplan.tcl.
foreach inst [get_cells *] { unset_dont_touch $inst }
