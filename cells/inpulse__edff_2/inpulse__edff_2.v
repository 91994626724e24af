// inpulse__edff_2: positive-edge D flip-flop with data enable, drive 2: Q <= DE ? D : Q on CLK rise.
// Delays and checks: tt (25 C, 1.8 V), ngspice on the extracted cell, 0.1 ns slew, 5 fF
// (labs/08_edff/setup_hold.tcl; docs/edff_setup_hold.md).
`timescale 1ns/1ps
module inpulse__edff_2 (CLK, D, DE, Q);
  input CLK, D, DE;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= DE ? D : q;
  specify
    (posedge CLK => (Q +: D)) = (0.30, 0.30);
    $setup(D, posedge CLK, 0.20);
    $hold(posedge CLK, D, 0.05);
    $setup(DE, posedge CLK, 0.20);
    $hold(posedge CLK, DE, 0.05);
    $width(posedge CLK, 0.30);
    $width(negedge CLK, 0.30);
  endspecify
endmodule
