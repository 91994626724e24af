// inpulse__pgen_1: pulse generator (lab 4). Every rising CLK edge gives one positive pulse on CKP;
// CKP is 0 otherwise (a falling CLK edge gives nothing).
// Model: the pulse is a pair of delayed nonblocking assignments on posedge CLK: CKP rises TD after
// the edge and falls TD + TW after it. TD and TW: tt_025C_1v80, extracted netlist, load of four
// SSASPL CKP inputs + 5 fF, 50 ps CLK ramp (labs/04_pgen/pulse.tcl; per-corner widths in
// docs/pgen_margins.md).
// Static timing: CKP is a pulsed clock generated from CLK. The specify block gives the same
// edge-sensitive arc a Liberty rising_edge arc would (CLK rise -> CKP rise after TD, CLK rise ->
// CKP fall after TD + TW); in SDC it is a generated clock:
//   create_generated_clock -name ckp -source CLK -edges {1 1 3} -edge_shift {TD TD+TW-period} [get_pins .../CKP]
// i.e. a clock whose rising edge follows CLK's rising edge and whose high time is TW.
`timescale 1ns/1ps
module inpulse__pgen_1 (CLK, CKP);
  input CLK;
  output CKP;
  parameter TD = 0.13;
  parameter TW = 0.54;
  reg ckp;
  initial ckp = 1'b0;
  assign CKP = ckp;
  always @(posedge CLK) begin
    ckp <= #(TD) 1'b1;
    ckp <= #(TD + TW) 1'b0;
  end
  specify
    (posedge CLK => (CKP : 1'b1)) = (0.13, 0.67);
  endspecify
endmodule
