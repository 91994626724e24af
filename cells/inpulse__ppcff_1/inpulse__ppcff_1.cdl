* inpulse__ppcff_1: PPCFF master-slave flip-flop, positive edge (hand-written reference, not derived from the layout).
* 16 PPCFF transistors (8 driven by CLK/CLKB) + 2 for the local CLK -> CLKB inverter = 18, all W 0.42 L 0.15.
.subckt inpulse__ppcff_1 CLK D Q VGND VNB VPB VPWR
* local clock inverter CLK -> CLKB (not counted in the PPCFF's 16)
XP0 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN0 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: transmission gate D -> X, open while CLK = 0
XN1 D CLKB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 D CLK X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter X -> Y
XN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback: clocked inverter Y -> X, on while CLK = 1
XN3 X CLK a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 a Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 X CLKB b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 b Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate Y -> Z, open while CLK = 1
XN5 Y CLK Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Y CLKB Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave inverter Z -> Q
XN6 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback: clocked inverter Q -> Z, on while CLK = 0
XN7 Z CLKB c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 c Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 Z CLK e VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 e Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
