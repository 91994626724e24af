// inpulse__sdff_2: mux-scan D flip-flop, drive 2, Q <= SE ? SI : D at the rising edge of CLK.
// Delays and checks (ns): tt_025C_1v80, ngspice on the extracted cell, 0.1 ns slew, 5 fF load
// (labs/07_sdff/setup_hold.tcl; docs/sdff_setup_hold.md).
`timescale 1ns/1ps
module inpulse__sdff_2 (CLK, D, SE, SI, Q);
  input CLK, D, SE, SI;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= SE ? SI : D;
  specify
    (posedge CLK => (Q : D)) = (0.30, 0.30);
    $setup(D, posedge CLK, 0.20);
    $hold(posedge CLK, D, 0.05);
    $setup(SI, posedge CLK, 0.20);
    $hold(posedge CLK, SI, 0.05);
    $setup(SE, posedge CLK, 0.20);
    $hold(posedge CLK, SE, 0.05);
    $width(posedge CLK, 0.30);
    $width(negedge CLK, 0.30);
  endspecify
endmodule
