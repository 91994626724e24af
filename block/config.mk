# ORFS sky130hd configuration of the inpulse block; run from build/block (see block/run.tcl).
export DESIGN_NAME = inpulse_block
export PLATFORM    = sky130hd
export VERILOG_FILES = $(INPULSE)/block/inpulse_block.v
export SDC_FILE      = $(INPULSE)/block/constraint.sdc
export ADDITIONAL_LEFS = $(sort $(wildcard $(INPULSE)/lib/lef/inpulse__*.lef))
export ADDITIONAL_LIBS = $(sort $(wildcard $(INPULSE)/lib/liberty/inpulse__*__tt_025C_1v80.lib))
export ADDITIONAL_GDS  = $(sort $(wildcard $(INPULSE)/build/block/gds/inpulse__*.gds))
# our cells are placed by hand in the Verilog; synthesis never picks them
export DONT_USE_CELLS += inpulse__*
# our own tap cell ties the wells
export TAP_CELL_NAME = inpulse__tap_1
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.45
export SKIP_INCREMENTAL_REPAIR = 1
# our pulsed latches' outputs have a small max_capacitance (sub4_1 Q: 5 fF at tt, 3.5 fF at ss):
# the ports are not buffered at the die edge, so repair_design puts the buffer an output port
# needs next to the driver
export DONT_BUFFER_PORTS = 1
# the flow repairs with the tt Liberty only; a slew is about 1.7 times longer at ss, so max
# transition (0.75 ns, block/spec.tcl) is over-fixed by 40 % (edff_1 on the eq1 port reached 0.78
# ns at ss without it)
export SLEW_MARGIN = 40
# keep the hand-instantiated cells through the floorplan's dead-logic removal
export PRE_FLOORPLAN_TCL  = $(INPULSE)/block/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(INPULSE)/block/post_floorplan.tcl
# the platform's tap pattern with pgen5_1 (wider than the tap spacing) fixed first
export TAPCELL_TCL = $(INPULSE)/block/tapcell.tcl
