* chain16 driven by inpulse__pgen5_1: four inpulse__sub4_1 blocks in a chain, block k's T/TB
* drive block k+1's IN/INB; the generator's five outputs drive the shared phase lines.
* Hand-written reference for LVS of tests/cases/chain/chain16.mag (run.tcl appends the cell CDLs).
.subckt chain16 CLK DIN DINB DOUT DOUTB VGND VPWR
XG CLK CKT CK4 CK3 CK2 CK1 VGND VPWR inpulse__pgen5_1
XB0 CK1 CK2 CK3 CK4 CKT DIN DINB Q1_0 Q2_0 Q3_0 Q4_0 T0 TB0 VGND VPWR inpulse__sub4_1
XB1 CK1 CK2 CK3 CK4 CKT T0 TB0 Q1_1 Q2_1 Q3_1 Q4_1 T1 TB1 VGND VPWR inpulse__sub4_1
XB2 CK1 CK2 CK3 CK4 CKT T1 TB1 Q1_2 Q2_2 Q3_2 Q4_2 T2 TB2 VGND VPWR inpulse__sub4_1
XB3 CK1 CK2 CK3 CK4 CKT T2 TB2 Q1_3 Q2_3 Q3_3 Q4_3 DOUT DOUTB VGND VPWR inpulse__sub4_1
.ends chain16
