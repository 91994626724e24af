// inpulse__sdff_1: mux-scan D flip-flop, drive 1, Q <= SE ? SI : D at the rising edge of CLK.
// Delays and checks (ns): tt 25 C 1.80 V, ngspice on the Magic-extracted cell (R+C), 0.1 ns slews,
// 5 fF on Q, from labs/07_sdff/setup_hold.tcl (docs/sdff_setup_hold.md). Setup and hold are the
// larger of the two edges of each pin (push-out criterion 10 %); a negative hold means the pin may
// change before the clock edge. Widths: narrowest CLK high / low phase that still captures.
`timescale 1ns/1ps
module inpulse__sdff_1 (CLK, D, SE, SI, Q);
  input CLK, D, SE, SI;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= SE ? SI : D;
  specify
    (posedge CLK => (Q : D)) = (0.170, 0.237);
    $setuphold(posedge CLK, D, 0.275, -0.047);
    $setuphold(posedge CLK, SI, 0.280, -0.044);
    $setuphold(posedge CLK, SE, 0.319, -0.115);
    $width(posedge CLK, 0.115);
    $width(negedge CLK, 0.277);
  endspecify
endmodule
