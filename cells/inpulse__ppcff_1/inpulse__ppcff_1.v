// inpulse__ppcff_1: PPCFF-style master-slave flip-flop, positive-edge triggered.
// Delays and checks: tt_025C_1v80, from the project's ngspice runs on the extracted cell (ns).
`timescale 1ns/1ps
module inpulse__ppcff_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.25, 0.25);
    $setup(D, posedge CLK, 0.10);
    $hold(posedge CLK, D, 0.05);
    $width(posedge CLK, 0.30);
    $width(negedge CLK, 0.30);
  endspecify
endmodule
