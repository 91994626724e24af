// inpulse block: a scan-testable 16-bit pulsed-latch shift register and the rest of the library's
// row cells, placed and routed by ORFS (sky130hd). Every row cell of cells/ is instantiated at
// least once; the well tap inpulse__tap_1 is inserted by the flow (TAP_CELL_NAME); glue logic is
// kit sky130_fd_sc_hd.
//
//   sdff_1 (scan in) -> 4 x sub4_1 (16 SSASPL bits + 4 temporary latches, phases from pgen5_1)
//   -> observed by sdff_2 (scan out), edff_1/edff_2 (enable flops), ppcff_1, c2latch_1,
//   and by sspl_1 / ssaspl_1 (pulsed latches on the pulse of pgen_1).
module inpulse_block (clk, din, se, si, en, q, so, eq1, eq2, pq, lq, spq, sq, sqb);
  input clk, din, se, si, en;
  output [15:0] q;
  output so, eq1, eq2, pq, lq, spq, sq, sqb;

  wire ckt, ck4, ck3, ck2, ck1, ckp;
  wire s0, s0_n;
  wire [3:0] t, tb;
  wire clk_n, q13_n, sspl_qb;
  wire [15:0] qr;

  // pulse generators
  inpulse__pgen5_1 u_pg5 (.CLK(clk), .CKT(ckt), .CK4(ck4), .CK3(ck3), .CK2(ck2), .CK1(ck1));
  inpulse__pgen_1  u_pg  (.CLK(clk), .CKP(ckp));

  // scan flop feeding the shift register (SE=1: scan in from si)
  inpulse__sdff_1 u_sin (.CLK(clk), .D(din), .SE(se), .SI(si), .Q(s0));
  sky130_fd_sc_hd__inv_1 u_s0n (.A(s0), .Y(s0_n));

  // 16-bit pulsed-latch shift register: four 4-bit sub shift registers in a chain
  inpulse__sub4_1 u_sub0 (.CK1(ck1), .CK2(ck2), .CK3(ck3), .CK4(ck4), .CKT(ckt), .IN(s0), .INB(s0_n),
                          .Q1(qr[0]), .Q2(qr[1]), .Q3(qr[2]), .Q4(qr[3]), .T(t[0]), .TB(tb[0]));
  inpulse__sub4_1 u_sub1 (.CK1(ck1), .CK2(ck2), .CK3(ck3), .CK4(ck4), .CKT(ckt), .IN(t[0]), .INB(tb[0]),
                          .Q1(qr[4]), .Q2(qr[5]), .Q3(qr[6]), .Q4(qr[7]), .T(t[1]), .TB(tb[1]));
  inpulse__sub4_1 u_sub2 (.CK1(ck1), .CK2(ck2), .CK3(ck3), .CK4(ck4), .CKT(ckt), .IN(t[1]), .INB(tb[1]),
                          .Q1(qr[8]), .Q2(qr[9]), .Q3(qr[10]), .Q4(qr[11]), .T(t[2]), .TB(tb[2]));
  inpulse__sub4_1 u_sub3 (.CK1(ck1), .CK2(ck2), .CK3(ck3), .CK4(ck4), .CKT(ckt), .IN(t[2]), .INB(tb[2]),
                          .Q1(qr[12]), .Q2(qr[13]), .Q3(qr[14]), .Q4(qr[15]), .T(t[3]), .TB(tb[3]));

  // each sub register output buffered next to its pin (sub4_1's Q has max_capacitance 5 fF at
  // tt, 3.5 fF at ss: the latch node itself; block/tapcell.tcl fixes the buffers above it)
  sky130_fd_sc_hd__buf_2 u_qb0 (.A(qr[0]), .X(q[0]));
  sky130_fd_sc_hd__buf_2 u_qb1 (.A(qr[1]), .X(q[1]));
  sky130_fd_sc_hd__buf_2 u_qb2 (.A(qr[2]), .X(q[2]));
  sky130_fd_sc_hd__buf_2 u_qb3 (.A(qr[3]), .X(q[3]));
  sky130_fd_sc_hd__buf_2 u_qb4 (.A(qr[4]), .X(q[4]));
  sky130_fd_sc_hd__buf_2 u_qb5 (.A(qr[5]), .X(q[5]));
  sky130_fd_sc_hd__buf_2 u_qb6 (.A(qr[6]), .X(q[6]));
  sky130_fd_sc_hd__buf_2 u_qb7 (.A(qr[7]), .X(q[7]));
  sky130_fd_sc_hd__buf_2 u_qb8 (.A(qr[8]), .X(q[8]));
  sky130_fd_sc_hd__buf_2 u_qb9 (.A(qr[9]), .X(q[9]));
  sky130_fd_sc_hd__buf_2 u_qb10 (.A(qr[10]), .X(q[10]));
  sky130_fd_sc_hd__buf_2 u_qb11 (.A(qr[11]), .X(q[11]));
  sky130_fd_sc_hd__buf_2 u_qb12 (.A(qr[12]), .X(q[12]));
  sky130_fd_sc_hd__buf_2 u_qb13 (.A(qr[13]), .X(q[13]));
  sky130_fd_sc_hd__buf_2 u_qb14 (.A(qr[14]), .X(q[14]));
  sky130_fd_sc_hd__buf_2 u_qb15 (.A(qr[15]), .X(q[15]));

  // scan-out flop: functional data is the last bit, scan data the middle of the chain
  inpulse__sdff_2 u_sout (.CLK(clk), .D(q[15]), .SE(se), .SI(t[3]), .Q(so));

  // enable flops, master-slave flop and latch observing taps of the chain
  inpulse__edff_1   u_e1 (.CLK(clk), .D(q[3]), .DE(en), .Q(eq1));
  inpulse__edff_2   u_e2 (.CLK(clk), .D(q[11]), .DE(en), .Q(eq2));
  inpulse__ppcff_1  u_pp (.CLK(clk), .D(q[5]), .Q(pq));
  sky130_fd_sc_hd__clkinv_1 u_clkn (.A(clk), .Y(clk_n));
  inpulse__c2latch_1 u_lat (.D(q[3]), .GATE(clk_n), .Q(lq));

  // pulsed latches on the single pulse of pgen_1 (it follows clk's rising edge closely, so their
  // inputs come from the chain, which changes only on the later phases of pgen5_1: a port or a
  // clk flop would change inside the pulse)
  inpulse__sspl_1 u_sspl (.CKP(ckp), .D(q[9]), .SI(q[10]), .SE(q[14]), .Q(spq), .QB(sspl_qb));
  sky130_fd_sc_hd__inv_1 u_q13n (.A(q[13]), .Y(q13_n));
  inpulse__ssaspl_1 u_ssa (.CKP(ckp), .D(q[13]), .DB(q13_n), .Q(sq), .QB(sqb));
endmodule
