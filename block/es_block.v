// es_block: an 8-bit ripple adder of es_fah10r_1 between registers, used to place and
// route every eslice row cell beside sky130_fd_sc_hd. The carry-in is used only when
// chain is high (es_and2m_1), the overflow is the XOR of the last two carries
// (es_xor2m_1), and range_n is low when the sum is out of range: on carry-out in
// unsigned mode and on overflow when sgn is high (es_muxg2_1, which inverts). s8 is the
// ninth bit of the sum of the sign-extended operands, a[7] + b[7] + carry-out (es_fatg_1).

module es_block (
    input        clk,
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    input        chain,
    input        sgn,
    output [7:0] s,
    output       s8,
    output       co,
    output       range_n
);

    wire [7:0] a_q;
    wire [7:0] b_q;
    wire       ci_q;
    wire       chain_q;
    wire       sgn_q;
    wire [8:0] carry;
    wire [7:0] sum;
    wire       sum8;
    wire       carry_in;
    wire       overflow;
    wire       overflow_buf;
    wire       range_d;

    // input registers
    sky130_fd_sc_hd__dfxtp_1 a_reg_0 (.CLK(clk), .D(a[0]), .Q(a_q[0]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_1 (.CLK(clk), .D(a[1]), .Q(a_q[1]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_2 (.CLK(clk), .D(a[2]), .Q(a_q[2]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_3 (.CLK(clk), .D(a[3]), .Q(a_q[3]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_4 (.CLK(clk), .D(a[4]), .Q(a_q[4]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_5 (.CLK(clk), .D(a[5]), .Q(a_q[5]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_6 (.CLK(clk), .D(a[6]), .Q(a_q[6]));
    sky130_fd_sc_hd__dfxtp_1 a_reg_7 (.CLK(clk), .D(a[7]), .Q(a_q[7]));

    sky130_fd_sc_hd__dfxtp_1 b_reg_0 (.CLK(clk), .D(b[0]), .Q(b_q[0]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_1 (.CLK(clk), .D(b[1]), .Q(b_q[1]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_2 (.CLK(clk), .D(b[2]), .Q(b_q[2]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_3 (.CLK(clk), .D(b[3]), .Q(b_q[3]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_4 (.CLK(clk), .D(b[4]), .Q(b_q[4]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_5 (.CLK(clk), .D(b[5]), .Q(b_q[5]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_6 (.CLK(clk), .D(b[6]), .Q(b_q[6]));
    sky130_fd_sc_hd__dfxtp_1 b_reg_7 (.CLK(clk), .D(b[7]), .Q(b_q[7]));

    sky130_fd_sc_hd__dfxtp_1 ci_reg    (.CLK(clk), .D(ci),    .Q(ci_q));
    sky130_fd_sc_hd__dfxtp_1 chain_reg (.CLK(clk), .D(chain), .Q(chain_q));
    sky130_fd_sc_hd__dfxtp_1 sgn_reg   (.CLK(clk), .D(sgn),   .Q(sgn_q));

    // carry-in. es_and2m_1 and es_xor2m_1 allow only 1.5 to 3.4 fF on their outputs, so
    // each drives one buf_2, the kit buffer with the smallest input.
    es_and2m_1 carry_in_and (.A(chain_q), .B(ci_q), .X(carry_in));
    sky130_fd_sc_hd__buf_2 carry_in_buf (.A(carry_in), .X(carry[0]));

    // ripple adder
    es_fah10r_1 fa_0 (.A(a_q[0]), .B(b_q[0]), .CI(carry[0]), .S(sum[0]), .CO(carry[1]));
    es_fah10r_1 fa_1 (.A(a_q[1]), .B(b_q[1]), .CI(carry[1]), .S(sum[1]), .CO(carry[2]));
    es_fah10r_1 fa_2 (.A(a_q[2]), .B(b_q[2]), .CI(carry[2]), .S(sum[2]), .CO(carry[3]));
    es_fah10r_1 fa_3 (.A(a_q[3]), .B(b_q[3]), .CI(carry[3]), .S(sum[3]), .CO(carry[4]));
    es_fah10r_1 fa_4 (.A(a_q[4]), .B(b_q[4]), .CI(carry[4]), .S(sum[4]), .CO(carry[5]));
    es_fah10r_1 fa_5 (.A(a_q[5]), .B(b_q[5]), .CI(carry[5]), .S(sum[5]), .CO(carry[6]));
    es_fah10r_1 fa_6 (.A(a_q[6]), .B(b_q[6]), .CI(carry[6]), .S(sum[6]), .CO(carry[7]));
    es_fah10r_1 fa_7 (.A(a_q[7]), .B(b_q[7]), .CI(carry[7]), .S(sum[7]), .CO(carry[8]));

    // ninth sum bit in signed mode; its carry-out is not used
    es_fatg_1 sign_fa (.A(a_q[7]), .B(b_q[7]), .CI(carry[8]), .S(sum8), .CO());

    // overflow and range flag
    es_xor2m_1 overflow_xor (.A(carry[7]), .B(carry[8]), .X(overflow));
    sky130_fd_sc_hd__buf_2 overflow_xor_buf (.A(overflow), .X(overflow_buf));
    es_muxg2_1 range_mux (.A0(carry[8]), .A1(overflow_buf), .S(sgn_q), .Y(range_d));

    // output registers
    sky130_fd_sc_hd__dfxtp_1 s_reg_0 (.CLK(clk), .D(sum[0]), .Q(s[0]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_1 (.CLK(clk), .D(sum[1]), .Q(s[1]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_2 (.CLK(clk), .D(sum[2]), .Q(s[2]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_3 (.CLK(clk), .D(sum[3]), .Q(s[3]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_4 (.CLK(clk), .D(sum[4]), .Q(s[4]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_5 (.CLK(clk), .D(sum[5]), .Q(s[5]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_6 (.CLK(clk), .D(sum[6]), .Q(s[6]));
    sky130_fd_sc_hd__dfxtp_1 s_reg_7 (.CLK(clk), .D(sum[7]), .Q(s[7]));

    sky130_fd_sc_hd__dfxtp_1 s8_reg    (.CLK(clk), .D(sum8),     .Q(s8));
    sky130_fd_sc_hd__dfxtp_1 co_reg    (.CLK(clk), .D(carry[8]), .Q(co));
    sky130_fd_sc_hd__dfxtp_1 range_reg (.CLK(clk), .D(range_d),  .Q(range_n));

endmodule
