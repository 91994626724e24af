* hand-written: an inverter with parasitic R and C, elements in the order Magic might write them
.subckt inv_rc VGND VPWR A Y
X0 Y.t0 A.t0 VGND.t0 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPWR sky130_fd_pr__pfet_01v8_hvt w=1
+ l=0.15
R0 A A.t0 120.5
R1 A A.t1 98.25
R2 Y Y.t0 40.0005
R3 Y.t1 Y 40.0005
C0 VPWR A 0.03994f
C1 Y VGND 0.09967f
C2 A Y 0.06911f
C3 VPWR VGND 0.03486f
.ends
