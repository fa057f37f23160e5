// 16-bit accumulator: the operand is registered, then added to the running total
// every cycle. load starts a new total from the operand instead of adding it.
module accumulator (
    input clk,
    input load,
    input [15:0] operand,
    output [15:0] total
);
    reg load_q;
    reg [15:0] operand_q;
    reg [15:0] total_q;

    always @(posedge clk) begin
        load_q <= load;
        operand_q <= operand;
        total_q <= load_q ? operand_q : total_q + operand_q;
    end

    assign total = total_q;
endmodule
