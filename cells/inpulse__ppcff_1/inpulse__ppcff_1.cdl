* inpulse__ppcff_1: PPCFF-style master-slave flip-flop, positive edge, 16 transistors (hand-written reference)
.subckt inpulse__ppcff_1 CLK D Q VGND VNB VPB VPWR
* local clock inverter
XP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: pass while CLK low, inverter X->Y, clocked-inverter feedback Y->X while CLK high
XN1 D CLKB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 a Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 X CLKB a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 X CLK b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 b Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: pass while CLK high, inverter Z->Q, clocked-inverter feedback Q->Z while CLK low
XN5 Y CLK Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 c Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 Z CLK c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 Z CLKB e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 e Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
