* inpulse__sub4_1: 4-bit sub shift register with its temporary-storage latch (lab 6), hand-written
* reference netlist. Five SSASPL pulsed latches: Q1 <- IN on CK1, Q2 <- Q1 on CK2, Q3 <- Q2 on CK3,
* Q4 <- Q3 on CK4, T <- Q4 on CKT; each latch takes the true and complement outputs of the one
* before it. Pulse order per shift: CKT, CK4, CK3, CK2, CK1 (each latch updates after the one it
* feeds). QB1..QB4 are internal nets; TB is a pin (it feeds the next block's INB).
* The cell carries its own well taps (it is 17 um wide), so the bodies are VGND and VPWR and the
* cell has no separate VNB/VPB pins.
* The latch subcircuit is the lab 3 schematic (cells/inpulse__ssaspl_1/inpulse__ssaspl_1.cdl),
* repeated here so that this file stands alone. Device pins: drain gate source bulk.
.subckt inpulse__ssaspl_1 CKP D DB Q QB VGND VNB VPB VPWR
XF X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD QB D X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XDB Q DB X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 QB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends inpulse__ssaspl_1

.subckt inpulse__sub4_1 CK1 CK2 CK3 CK4 CKT IN INB Q1 Q2 Q3 Q4 T TB VGND VPWR
XL1 CK1 IN INB Q1 QB1 VGND VGND VPWR VPWR inpulse__ssaspl_1
XL2 CK2 Q1 QB1 Q2 QB2 VGND VGND VPWR VPWR inpulse__ssaspl_1
XL3 CK3 Q2 QB2 Q3 QB3 VGND VGND VPWR VPWR inpulse__ssaspl_1
XL4 CK4 Q3 QB3 Q4 QB4 VGND VGND VPWR VPWR inpulse__ssaspl_1
XLT CKT Q4 QB4 T TB VGND VGND VPWR VPWR inpulse__ssaspl_1
.ends inpulse__sub4_1
