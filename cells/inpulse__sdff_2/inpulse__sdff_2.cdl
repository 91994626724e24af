* inpulse__sdff_2: mux-scan D flip-flop, drive 2, Q <= SE ? SI : D at the rising CLK edge.
* Hand-written reference netlist for LVS (not derived from the layout).
.subckt inpulse__sdff_2 CLK D SE SI Q VGND VNB VPB VPWR
* SE -> SEB and CLK -> CKB inverters
XN0 SEB SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 SEB SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* transmission-gate mux: M = SE ? SI : D
XN2 SI SE M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 SI SEB M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 D SEB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D SE M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: transmission gate M -> X open while CLK is low
XN4 M CKB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 M CLK X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter X -> Y
XN5 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback clocked inverter Y -> X, on while CLK is high
XN6 X Y a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 X Y b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 b CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate Y -> Z open while CLK is high
XN8 Y CLK Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 Y CKB Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback clocked inverter Q -> Z, on while CLK is low
XN9 Z Q e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 e CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 Z Q f VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP10 f CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter Z -> Q, two fingers
XN11 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN12 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
XP12 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
.ends
