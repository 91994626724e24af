// inpulse__pgen5_1: five-phase non-overlap delayed pulse generator (lab 5). Every rising CLK edge
// gives one positive pulse on each output, in the order CKT, CK4, CK3, CK2, CK1, with a gap between
// neighbours; all outputs are 0 otherwise (a falling CLK edge gives nothing).
// Model: delayed nonblocking assignments on posedge CLK. Output j (j = 0 for CKT .. 4 for CK1)
// rises TD + j*TS after the edge and falls TW later. TD, TS, TW: tt_025C_1v80, extracted netlist,
// each output loaded by 20 fF (four SSASPL CKP inputs + wire), 0.1 ns CLK ramp
// (labs/05_pgen5/phases.tcl; per-corner widths and gaps in docs/pgen_margins.md).
// Static timing: each output is a pulsed clock generated from CLK. The specify block gives the
// edge-sensitive arcs a Liberty rising_edge arc would (CLK rise -> output rise after TD + j*TS,
// CLK rise -> output fall after TD + j*TS + TW); in SDC each output is a generated clock
//   create_generated_clock -name ck<j> -source CLK -edges {1 1 3} -edge_shift {t_r t_f-period} [get_pins .../<out>]
// with t_r, t_f the rise and fall delays below. Timing between two phases (the sub shift register's
// latch-to-latch paths) is then checked against the gap, the fall of one phase to the rise of the next.
`timescale 1ns/1ps
module inpulse__pgen5_1 (CLK, CKT, CK4, CK3, CK2, CK1);
  input CLK;
  output CKT, CK4, CK3, CK2, CK1;
  parameter TD = 0.15;
  parameter TS = 0.80;
  parameter TW = 0.55;
  reg [4:0] ck;
  initial ck = 5'b0;
  assign CKT = ck[0];
  assign CK4 = ck[1];
  assign CK3 = ck[2];
  assign CK2 = ck[3];
  assign CK1 = ck[4];
  always @(posedge CLK) begin
    ck[0] <= #(TD) 1'b1;          ck[0] <= #(TD + TW) 1'b0;
    ck[1] <= #(TD + TS) 1'b1;     ck[1] <= #(TD + TS + TW) 1'b0;
    ck[2] <= #(TD + 2*TS) 1'b1;   ck[2] <= #(TD + 2*TS + TW) 1'b0;
    ck[3] <= #(TD + 3*TS) 1'b1;   ck[3] <= #(TD + 3*TS + TW) 1'b0;
    ck[4] <= #(TD + 4*TS) 1'b1;   ck[4] <= #(TD + 4*TS + TW) 1'b0;
  end
  specify
    (posedge CLK => (CKT : 1'b1)) = (0.15, 0.70);
    (posedge CLK => (CK4 : 1'b1)) = (0.95, 1.50);
    (posedge CLK => (CK3 : 1'b1)) = (1.75, 2.30);
    (posedge CLK => (CK2 : 1'b1)) = (2.55, 3.10);
    (posedge CLK => (CK1 : 1'b1)) = (3.35, 3.90);
  endspecify
endmodule
