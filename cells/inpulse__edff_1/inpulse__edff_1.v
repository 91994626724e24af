// inpulse__edff_1: positive-edge D flip-flop with data enable, drive 1: Q <= DE ? D : Q on CLK rise.
// Delays and checks (ns): tt (25 C, 1.8 V), ngspice on the Magic-extracted cell with parasitics,
// 0.1 ns slews, Q load 5 fF (labs/08_edff/setup_hold.tcl; docs/edff_setup_hold.md).
// Measured holds are negative (D -0.03, DE -0.11: the data may change just before the edge);
// $hold limits are given as 0.
`timescale 1ns/1ps
module inpulse__edff_1 (CLK, D, DE, Q);
  input CLK, D, DE;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= DE ? D : q;
  specify
    (posedge CLK => (Q +: D)) = (0.19, 0.25);
    $setup(D, posedge CLK, 0.25);
    $hold(posedge CLK, D, 0.00);
    $setup(DE, posedge CLK, 0.28);
    $hold(posedge CLK, DE, 0.00);
    $width(posedge CLK, 0.13);
    $width(negedge CLK, 0.25);
  endspecify
endmodule
