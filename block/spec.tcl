# The inpulse block's timing specification: the values the SDC (block/constraint.sdc) must apply
# and the corners the sign-off STA (block/sta.tcl) must time. tests/block_spec.tcl compares them
# with what OpenSTA actually applied (its write_sdc, the libraries it loaded, the wire
# capacitance it annotated), so a changed SDC value or a wrong corner pair fails a test.
#
# Limits and the output load are the kit's OpenLane values for sky130_fd_sc_hd
# ($PDK_ROOT/sky130A/libs.tech/openlane/sky130_fd_sc_hd/config.tcl: MAX_TRANSITION_CONSTRAINT 0.75,
# MAX_FANOUT_CONSTRAINT 10, MAX_CAPACITANCE_CONSTRAINT 0.2, OUTPUT_CAP_LOAD 33.442 fF). The clock
# uncertainty (jitter and skew margin, setup and hold) and the on-chip-variation derate (5 % on
# cell and net delays, late paths slower and early paths faster) are ours.
# period 12.5 ns (80 MHz): at ss the pgen5 pulse train ends about 7-8 ns after the clock edge
# (CK1 last), so a Q1 launched by CK1 reaches an output port only after ~9.6 ns at ss
set block_spec {
    period              12.5
    uncertainty_setup   0.25
    uncertainty_hold    0.05
    derate_late         1.05
    derate_early        0.95
    max_transition      0.75
    max_capacitance     0.2
    max_fanout          10
    input_delay         1.0
    output_delay        1.0
    output_load         0.033442
}

# corner -> the kit's Liberty, ours, and the kit's OpenRCX rules (RC corner) it is timed with:
# ss (setup) with max RC, ff (hold) with min RC, tt with nominal
set block_corners {
    tt {kit sky130_fd_sc_hd__tt_025C_1v80 ours tt_025C_1v80 rc nom}
    ss {kit sky130_fd_sc_hd__ss_100C_1v60 ours ss_100C_1v60 rc max}
    ff {kit sky130_fd_sc_hd__ff_n40C_1v95 ours ff_n40C_1v95 rc min}
}

# the kit's OpenRCX rules file of an RC corner (min, nom, max)
proc rcx_rules {rc} {
    file join $::env(PDK_ROOT) sky130A libs.tech openlane rules.openrcx.sky130A.$rc.calibre
}
