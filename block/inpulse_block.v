// inpulse block (first version): exercises the library's row cells in a routed design.
module inpulse_block (clk, d, en, q_lat);
  input clk, d, en;
  output q_lat;
  wire d_n, gate;
  sky130_fd_sc_hd__inv_1 u_dn (.A(d), .Y(d_n));
  sky130_fd_sc_hd__and2_1 u_gate (.A(clk), .B(en), .X(gate));
  inpulse__c2latch_1 u_lat (.D(d), .GATE(gate), .Q(q_lat));
endmodule
