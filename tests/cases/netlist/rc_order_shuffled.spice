* the same netlist as rc_order.spice in another element order, two-terminal elements turned round
.subckt inv_rc VGND VPWR A Y
X0 Y.t0 A.t0 VGND.t0 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R7 Y.t1 Y 40.0005
R5 A.t1 A 98.25
R1 Y.t0 Y 40.0005
R0 A A.t0 120.5
C12 VGND VPWR 0.03486f
C3 Y A 0.06911f
C0 VGND Y 0.09967f
C9 A VPWR 0.03994f
.ends
