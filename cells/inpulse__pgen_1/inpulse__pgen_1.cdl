* inpulse__pgen_1: pulse generator, CKP = CLK AND NOT(CLK delayed by three inverters).
* Hand-written reference netlist for LVS (not derived from the layout). Device pins: d g s b.
.subckt inpulse__pgen_1 CLK CKP VGND VNB VPB VPWR
* delay chain CLK -> d1 -> d2 -> d3; the middle pfet (L = 1.0) sets the pulse width
XN1 d1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 d1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 d2 d1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XN3 d3 d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 d3 d2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND2 (CLK, d3) -> nb; the d3 transistor sits next to the output
XNB nb d3 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA na CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB nb d3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPA nb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter, two fingers
XNO1 CKP nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNO2 CKP nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO1 CKP nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XPO2 CKP nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends inpulse__pgen_1
