// inpulse__sspl_1: scan pulsed latch (lab 9), SSASPL core behind a scan multiplexer.
// While CKP is high, Q <= (SE ? SI : D) and QB <= its complement; both hold while CKP is low.
// Delays: tt_025C_1v80 (ns), extracted netlist, 5 fF load, 50 ps input ramps, from CKP at 50 %:
// a falling output ~0.07, a rising output ~0.35 (it rises through the hvt pfet once the other
// side has fallen). Setup/hold to the falling CKP edge from labs/09_scanpl/margins.tcl at tt
// (docs/scanpl_margins.md); the measured holds are negative (an input may change up to ~0.12 ns
// before the pulse ends), written here as 0. $width: minimum pulse at tt.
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
    (posedge CKP => (Q +: D)) = (0.35, 0.07);
    (posedge CKP => (QB -: D)) = (0.35, 0.07);
    $setup(D, negedge CKP, 0.38);
    $hold(negedge CKP, D, 0.0);
    $setup(SI, negedge CKP, 0.41);
    $hold(negedge CKP, SI, 0.0);
    $setup(SE, negedge CKP, 0.44);
    $hold(negedge CKP, SE, 0.0);
    $width(posedge CKP, 0.20);
  endspecify
endmodule
