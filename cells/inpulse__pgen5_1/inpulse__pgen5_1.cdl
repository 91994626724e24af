* inpulse__pgen5_1: five-phase non-overlap delayed pulse generator (CKT, CK4, CK3, CK2, CK1 in that order).
* Hand-written reference netlist for LVS (not derived from the layout). Device pins: d g s b.
* One pulse stage: OUT = IN AND NOT(IN delayed by three inverters); D3 (the delayed, inverted
* input) also feeds the next gap inverter. Same devices as inpulse__pgen_1.
.subckt inpulse__pgen5_1_stage IN D3 OUT VGND VNB VPB VPWR
XN1 d1 IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 d1 IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 d2 d1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XN3 D3 d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D3 d2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNB nb D3 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA na IN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB nb D3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPA nb IN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNO1 OUT nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNO2 OUT nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO1 OUT nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XPO2 OUT nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends inpulse__pgen5_1_stage

* The cell has its own well and substrate taps, so the bodies are VPWR and VGND (no VPB/VNB pins).
.subckt inpulse__pgen5_1 CLK CKT CK4 CK3 CK2 CK1 VGND VPWR
* n0 = CLK; stage k: n(2k) -> n(2k+1) and its pulse; gap inverter n(2k+1) -> n(2k+2)
XS0 CLK n1 CKT VGND VGND VPWR VPWR inpulse__pgen5_1_stage
XG0N n2 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG0P n2 n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.4
XS1 n2 n3 CK4 VGND VGND VPWR VPWR inpulse__pgen5_1_stage
XG1N n4 n3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG1P n4 n3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.4
XS2 n4 n5 CK3 VGND VGND VPWR VPWR inpulse__pgen5_1_stage
XG2N n6 n5 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG2P n6 n5 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.4
XS3 n6 n7 CK2 VGND VGND VPWR VPWR inpulse__pgen5_1_stage
XG3N n8 n7 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XG3P n8 n7 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.4
XS4 n8 n9 CK1 VGND VGND VPWR VPWR inpulse__pgen5_1_stage
.ends inpulse__pgen5_1
