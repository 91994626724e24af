* inpulse__ppcff_1: PPCFF-style master-slave flip-flop, positive edge, 16 transistors (hand-written reference)
.subckt inpulse__ppcff_1 CLK D Q VGND VNB VPB VPWR
* local clock inverter
XP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: transmission gate D->X open while CLK low
XN1 D CLKB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 D CLK X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter X->Y
XP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master feedback Y->X: pmos keeper, nmos stack clocked by CLK
XP3 X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 X CLK b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 b Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: transmission gate Y->Z open while CLK high
XN5 Y CLK Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Y CLKB Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave inverter Z->Q
XP6 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave feedback Q->Z: pmos keeper, nmos stack clocked by CLKB
XP7 Z Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 Z CLKB e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 e Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
