// inpulse__sspl_1: scan pulsed latch (lab 9), SSASPL core behind a scan multiplexer.
// While CKP is high, Q <= (SE ? SI : D) and QB <= its complement; both hold while CKP is low.
// Delays: tt_025C_1v80 (ns), extracted netlist, 5 fF load, 50 ps input ramps, from CKP at 50 %.
`timescale 1ns/1ps
module inpulse__sspl_1 (CKP, D, SI, SE, Q, QB);
  input CKP, D, SI, SE;
  output Q, QB;
  reg q;
  wire sel = (SE === 1'b1) ? SI : (SE === 1'b0) ? D : ((D === SI) ? D : 1'bx);
  assign Q = q;
  assign QB = ~q;
  initial q = 1'bx;
  always @(CKP or sel)
    if (CKP === 1'b1) q = (sel === 1'b0 || sel === 1'b1) ? sel : 1'bx;
    else if (CKP !== 1'b0) begin
      // unknown pulse: the state is kept only if it would not change
      if (sel !== q) q = 1'bx;
    end
  specify
    (posedge CKP => (Q +: D)) = (0.30, 0.10);
    (posedge CKP => (QB -: D)) = (0.30, 0.10);
    $setup(D, negedge CKP, 0.0);
    $hold(negedge CKP, D, 0.0);
    $setup(SI, negedge CKP, 0.0);
    $hold(negedge CKP, SI, 0.0);
    $setup(SE, negedge CKP, 0.0);
    $hold(negedge CKP, SE, 0.0);
    $width(posedge CKP, 0.2);
  endspecify
endmodule
