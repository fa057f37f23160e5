// Yosys techmap of the full adders that extract_fa finds: es_fatg_1 for a full adder, the
// kit's half adder where an input is a constant 0, and plain gates where one is a
// constant 1, which ABC then folds. $fa drives the carry on X and the sum on Y.

(* techmap_celltype = "$fa" *)
module _eslice_fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    (* force_downto *)
    input [WIDTH-1:0] A, B, C;
    (* force_downto *)
    output [WIDTH-1:0] X, Y;

    parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
    parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
    parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : column
            if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin
                sky130_fd_sc_hd__ha_1 half_c0 (.A(A[i]), .B(B[i]), .COUT(X[i]), .SUM(Y[i]));
            end else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin
                sky130_fd_sc_hd__ha_1 half_b0 (.A(A[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
            end else if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin
                sky130_fd_sc_hd__ha_1 half_a0 (.A(B[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
            end else if (_TECHMAP_CONSTVAL_A_[i] === 1'b1 || _TECHMAP_CONSTVAL_B_[i] === 1'b1
                         || _TECHMAP_CONSTVAL_C_[i] === 1'b1) begin
                assign X[i] = (A[i] & B[i]) | (C[i] & (A[i] ^ B[i]));
                assign Y[i] = A[i] ^ B[i] ^ C[i];
            end else begin
                es_fatg_1 full (.A(A[i]), .B(B[i]), .CI(C[i]), .CO(X[i]), .S(Y[i]));
            end
        end
    endgenerate
endmodule
