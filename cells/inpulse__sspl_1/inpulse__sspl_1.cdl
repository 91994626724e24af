* inpulse__sspl_1: scan pulsed latch (lab 9), hand-written reference netlist.
* Q <= SE ? SI : D while the pulse CKP is high; holds while CKP is low. QB is the complement.
* An nfet pass mux drives M (SEB passes D, SE passes SI); a pfet keeper gated by MB restores
* M's high level; MB = !M. SSASPL core: QB is pulled low through CKP and M, Q through CKP and MB;
* two cross-coupled inverters hold Q and QB. Device pins: drain gate source bulk.
.subckt inpulse__sspl_1 CKP D SE SI Q QB VGND VNB VPB VPWR
* SE -> SEB
XN0 SEB SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 SEB SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pass mux M = SE ? SI : D, and the keeper that lifts M to VPWR
XND D SEB M VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNS SI SE M VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPK M MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* M -> MB
XN1 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-down stacks: QB - CKP - X1 - M - VGND and Q - CKP - X2 - MB - VGND
XC1 QB CKP X1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD1 X1 M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC2 Q CKP X2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD2 X2 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* cross-coupled inverters: QB -> Q and Q -> QB
XNQ Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQ Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNQB QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPQB QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends inpulse__sspl_1
