* inpulse__ssaspl_1: 7-transistor SSASPL pulsed latch, hand-written reference netlist (lab 3)
* CKP high: D pulls QB low (DB pulls Q low) through the shared foot node X; two cross-coupled
* inverters hold Q and QB. Device pins: drain gate source bulk.
.subckt inpulse__ssaspl_1 CKP D DB Q QB VGND VNB VPB VPWR
* foot, driven by the pulsed clock
XF X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* data pull-downs
XD QB D X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XDB Q DB X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* cross-coupled inverters: QB -> Q and Q -> QB
XN1 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends inpulse__ssaspl_1
