// inpulse__c2latch_1: clocked-inverter latch, transparent while GATE is high.
// Delays and checks: tt_025C_1v80, from lib/inpulse__tt_025C_1v80.lib (ns).
`timescale 1ns/1ps
module inpulse__c2latch_1 (D, GATE, Q);
  input D, GATE;
  output Q;
  reg q;
  assign Q = q;
  always @(D or GATE)
    if (GATE) q = D;
  specify
    (D => Q) = (0.20, 0.20);
    (posedge GATE => (Q +: D)) = (0.20, 0.20);
    $setup(D, negedge GATE, 0.10);
    $hold(negedge GATE, D, 0.05);
    $width(posedge GATE, 0.30);
  endspecify
endmodule
