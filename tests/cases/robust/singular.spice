* A netlist ngspice cannot solve: two voltage sources in parallel with different values.
.subckt inpulse__c2latch_1 VGND VPWR VPB VNB D GATE Q
V1 Q VGND 1
V2 Q VGND 0
.ends
