// inpulse__ppcff_1: PPCFF-style master-slave flip-flop, positive-edge triggered.
// Delays and checks: tt_025C_1v80 (ns), ngspice on the extracted cell, 0.1 ns slew, 5 fF:
// clk-to-Q and setup/hold from labs/02_ppcff/setup_hold.tcl; $width values not yet measured.
`timescale 1ns/1ps
module inpulse__ppcff_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.29, 0.22);
    $setup(D, posedge CLK, 0.14);
    $hold(posedge CLK, D, 0.01);
    $width(posedge CLK, 0.30);
    $width(negedge CLK, 0.30);
  endspecify
endmodule
