// adder8: the 8-bit adder that every version of the datapath shares.
// S and CO are the sum of A, B and the carry-in CI, with no register on either
// side. The tiled macros and the kit-cell adder are proven or synthesised
// against this module, so its ports and their order stay fixed.

`default_nettype none

module adder8 (
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire       CI,
    output wire [7:0] S,
    output wire       CO
);

    assign {CO, S} = A + B + CI;

endmodule

`default_nettype wire
