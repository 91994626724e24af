* inpulse__edff_2: positive-edge D flip-flop with data enable (Q <= DE ? D : Q), drive 2, 26 transistors (hand-written reference)
.subckt inpulse__edff_2 CLK D DE Q VGND VNB VPB VPWR
* local DE inverter
XN0 DEB DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 DEB DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* local clock inverter
XN1 CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* 2:1 mux: D -> M while DE = 1, Q -> M while DE = 0
XN2 D DE M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 D DEB M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 Q DEB M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 Q DE M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master: transmission gate M -> X, open while CLK = 0
XN4 M CLKB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 M CLK X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter X -> Y
XN5 Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback: clocked inverter Y -> X, on while CLK = 1
XN6 X CLK na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 na Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 X CLKB pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 pb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: transmission gate Y -> Z, open while CLK = 1
XN8 Y CLK Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 Y CLKB Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback: clocked inverter Q -> Z, on while CLK = 0
XN9 Z CLKB nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 nc Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 Z CLK pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP10 pd Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter Z -> Q, two fingers
XN11 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN12 Q Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XP12 Q Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
