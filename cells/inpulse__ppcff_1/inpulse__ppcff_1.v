// inpulse__ppcff_1: PPCFF master-slave flip-flop (TG + inverter + C2MOS feedback per latch),
// positive-edge triggered.
// Delays and checks: tt_025C_1v80 (ns), ngspice on the extracted cell (R+C), 0.1 ns slew, 5 fF:
// clk-to-Q (rise 0.219, fall 0.230) and setup/hold (setup 0.108 D rise / 0.104 D fall,
// hold 0.012 D rise / -0.005 D fall) from labs/02_ppcff/setup_hold.tcl; $width values not yet measured.
`timescale 1ns/1ps
module inpulse__ppcff_1 (CLK, D, Q);
  input CLK, D;
  output Q;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.22, 0.23);
    $setup(D, posedge CLK, 0.11);
    $hold(posedge CLK, D, 0.01);
    $width(posedge CLK, 0.30);
    $width(negedge CLK, 0.30);
  endspecify
endmodule
