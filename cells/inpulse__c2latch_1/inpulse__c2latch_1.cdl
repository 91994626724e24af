* inpulse__c2latch_1: clocked-inverter (C2MOS) latch, transparent while GATE is high.
* Hand-written reference netlist for LVS (not derived from the layout).
.subckt inpulse__c2latch_1 D GATE Q VGND VNB VPB VPWR
* GATE -> GN
XN0 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input clocked inverter D -> X, on while GATE is high
XN1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 X GATE n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 X GN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* feedback clocked inverter Q -> X, on while GATE is low
XN3 n2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 X GN n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 p2 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 X GATE p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter X -> Q
XN5 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 Q X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
