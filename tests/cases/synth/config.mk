# ORFS sky130hd synthesis of a small design of our own, with our Liberty loaded beside the kit's
# (flow/synth_check.tcl sets SYNTH_CASE, the folder of this file, and SYNTH_LIBS, the Liberty files).
# SWAP_ARITH_OPERATORS as in ORFS's own sky130hd gcd config: synthesis maps with abc_new (abc9),
# which needs every (* abc9_box *) module read from the Liberty to carry timing.
export DESIGN_NAME   = synth_counter
export PLATFORM      = sky130hd
export VERILOG_FILES = $(SYNTH_CASE)/synth_counter.v
export SDC_FILE      = $(SYNTH_CASE)/constraint.sdc
export ADDITIONAL_LIBS = $(SYNTH_LIBS)
export DONT_USE_CELLS += inpulse__*
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1
