// inpulse__ssaspl_1: 7-transistor SSASPL pulsed latch (lab 3).
// While CKP is high, Q <= D and QB <= DB (D and DB complementary); holds while CKP is low.
// D == DB during the pulse: both 0 leaves Q/QB unchanged (no pull-down is on);
// both 1 pulls Q and QB low together, so the model gives x on both.
// Delays: tt_025C_1v80 (ns), extracted netlist, 5 fF load, 50 ps input ramps, measured from CKP
// at 50 %: a falling output ~0.07, a rising output ~0.33 (it rises through the hvt pfet once
// the other side has fallen). $width: minimum pulse at tt (0.17 ns, labs/03_ssaspl/margins.tcl).
`timescale 1ns/1ps
module inpulse__ssaspl_1 (CKP, D, DB, Q, QB);
  input CKP, D, DB;
  output Q, QB;
  reg q, qb;
  assign Q = q;
  assign QB = qb;
  always @(CKP or D or DB)
    if (CKP === 1'b1) begin
      if (D === 1'b1 && DB === 1'b0) begin q = 1'b1; qb = 1'b0; end
      else if (D === 1'b0 && DB === 1'b1) begin q = 1'b0; qb = 1'b1; end
      else if (D === 1'b0 && DB === 1'b0) begin q = q; qb = qb; end
      else begin q = 1'bx; qb = 1'bx; end
    end else if (CKP !== 1'b0) begin
      // unknown pulse: the state is kept only if it would not change
      if (!(D === q && DB === qb)) begin q = 1'bx; qb = 1'bx; end
    end
  specify
    (posedge CKP => (Q +: D)) = (0.33, 0.07);
    (posedge CKP => (QB +: DB)) = (0.33, 0.07);
    (D => Q) = (0.33, 0.07);
    (DB => QB) = (0.33, 0.07);
    $width(posedge CKP, 0.17);
  endspecify
endmodule
