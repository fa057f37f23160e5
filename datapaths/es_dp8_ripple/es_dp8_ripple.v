// es_dp8_ripple: the tiled 8-bit ripple macro, behaving as the shared adder8
`default_nettype none

module es_dp8_ripple (A, B, CI, S, CO, VGND, VPWR);
    input  wire [7:0] A;
    input  wire [7:0] B;
    input  wire       CI;
    output wire [7:0] S;
    output wire       CO;
    inout  wire       VGND;
    inout  wire       VPWR;

    adder8 adder (.A(A), .B(B), .CI(CI), .S(S), .CO(CO));
endmodule

`default_nettype wire
