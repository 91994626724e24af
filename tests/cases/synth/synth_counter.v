// A small registered design that uses none of our cells: a 16-bit counter and a 16-bit
// accumulator of the counter (both adders wide enough for ORFS's wrapped-operator path,
// synth_wrap_operators.tcl wraps $alu with A_WIDTH >= 10 and Y_WIDTH >= 14).
module synth_counter (
    input             clk,
    input             rst,
    input             en,
    input      [15:0] step,
    output reg [15:0] count,
    output reg [15:0] acc
);
    always @(posedge clk) begin
        if (rst) begin
            count <= 16'd0;
            acc   <= 16'd0;
        end else if (en) begin
            count <= count + step;
            acc   <= acc + count;
        end
    end
endmodule
