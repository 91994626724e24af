// inpulse__sub4_1: 4-bit sub shift register with its temporary-storage latch (lab 6).
// Five SSASPL pulsed latches in a chain: IN/INB -> Q1 (CK1) -> Q2 (CK2) -> Q3 (CK3) -> Q4 (CK4)
// -> T/TB (CKT). While a latch's pulse is high it takes the true/complement outputs of the latch
// before it (Q1 takes IN/INB); it holds while its pulse is low. Pulse order per shift cycle:
// CKT, CK4, CK3, CK2, CK1 (non-overlapping), so every latch updates after the one it feeds.
// Per latch, as inpulse__ssaspl_1: both data inputs 0 during a pulse keep the state, both 1
// give x; an unknown pulse keeps the state only if it would not change.
// Delays: the SSASPL's tt_025C_1v80 figures (ns, 5 fF load, from CKx at 50 %): a falling output
// ~0.07, a rising output ~0.33. $width: the SSASPL's minimum pulse at tt (0.17 ns).
`timescale 1ns/1ps
module inpulse__sub4_1 (CK1, CK2, CK3, CK4, CKT, IN, INB, Q1, Q2, Q3, Q4, T, TB);
  input CK1, CK2, CK3, CK4, CKT, IN, INB;
  output Q1, Q2, Q3, Q4, T, TB;
  reg q1, qb1, q2, qb2, q3, qb3, q4, qb4, t, tb;
  assign Q1 = q1;
  assign Q2 = q2;
  assign Q3 = q3;
  assign Q4 = q4;
  assign T = t;
  assign TB = tb;

  // next state of one SSASPL: {q, qb} from pulse ck, data d/db and the present state
  function [1:0] ssaspl;
    input ck, d, db, q, qb;
    begin
      ssaspl = {q, qb};
      if (ck === 1'b1) begin
        if (d === 1'b1 && db === 1'b0) ssaspl = 2'b10;
        else if (d === 1'b0 && db === 1'b1) ssaspl = 2'b01;
        else if (d === 1'b0 && db === 1'b0) ssaspl = {q, qb};
        else ssaspl = 2'bxx;
      end else if (ck !== 1'b0) begin
        if (!(d === q && db === qb)) ssaspl = 2'bxx;
      end
    end
  endfunction

  always @(CK1 or IN or INB) {q1, qb1} = ssaspl(CK1, IN, INB, q1, qb1);
  always @(CK2 or q1 or qb1) {q2, qb2} = ssaspl(CK2, q1, qb1, q2, qb2);
  always @(CK3 or q2 or qb2) {q3, qb3} = ssaspl(CK3, q2, qb2, q3, qb3);
  always @(CK4 or q3 or qb3) {q4, qb4} = ssaspl(CK4, q3, qb3, q4, qb4);
  always @(CKT or q4 or qb4) {t, tb} = ssaspl(CKT, q4, qb4, t, tb);

  specify
    (posedge CK1 => (Q1 +: IN)) = (0.33, 0.07);
    (IN => Q1) = (0.33, 0.07);
    (INB => Q1) = (0.33, 0.07);
    (CK2 => Q2) = (0.33, 0.07);
    (CK3 => Q3) = (0.33, 0.07);
    (CK4 => Q4) = (0.33, 0.07);
    (CKT => T) = (0.33, 0.07);
    (CKT => TB) = (0.33, 0.07);
    $width(posedge CK1, 0.17);
    $width(posedge CK2, 0.17);
    $width(posedge CK3, 0.17);
    $width(posedge CK4, 0.17);
    $width(posedge CKT, 0.17);
  endspecify
endmodule
