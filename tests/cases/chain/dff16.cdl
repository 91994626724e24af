* dff16: the kit reference chain, 16 sky130_fd_sc_hd__dfxtp_1, Q(i) -> D(i+1), one clock.
* Hand-written reference for LVS of tests/cases/chain/dff16.mag (run.tcl appends the kit's
* spice netlist of dfxtp_1).
.subckt dff16 CLK DIN DOUT VGND VPWR
X0 CLK DIN VGND VGND VPWR VPWR N1 sky130_fd_sc_hd__dfxtp_1
X1 CLK N1 VGND VGND VPWR VPWR N2 sky130_fd_sc_hd__dfxtp_1
X2 CLK N2 VGND VGND VPWR VPWR N3 sky130_fd_sc_hd__dfxtp_1
X3 CLK N3 VGND VGND VPWR VPWR N4 sky130_fd_sc_hd__dfxtp_1
X4 CLK N4 VGND VGND VPWR VPWR N5 sky130_fd_sc_hd__dfxtp_1
X5 CLK N5 VGND VGND VPWR VPWR N6 sky130_fd_sc_hd__dfxtp_1
X6 CLK N6 VGND VGND VPWR VPWR N7 sky130_fd_sc_hd__dfxtp_1
X7 CLK N7 VGND VGND VPWR VPWR N8 sky130_fd_sc_hd__dfxtp_1
X8 CLK N8 VGND VGND VPWR VPWR N9 sky130_fd_sc_hd__dfxtp_1
X9 CLK N9 VGND VGND VPWR VPWR N10 sky130_fd_sc_hd__dfxtp_1
X10 CLK N10 VGND VGND VPWR VPWR N11 sky130_fd_sc_hd__dfxtp_1
X11 CLK N11 VGND VGND VPWR VPWR N12 sky130_fd_sc_hd__dfxtp_1
X12 CLK N12 VGND VGND VPWR VPWR N13 sky130_fd_sc_hd__dfxtp_1
X13 CLK N13 VGND VGND VPWR VPWR N14 sky130_fd_sc_hd__dfxtp_1
X14 CLK N14 VGND VGND VPWR VPWR N15 sky130_fd_sc_hd__dfxtp_1
X15 CLK N15 VGND VGND VPWR VPWR DOUT sky130_fd_sc_hd__dfxtp_1
.ends dff16
