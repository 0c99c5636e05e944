// 16-bit segmented adder: EAFA lower half, exact upper half

`default_nettype none

module eahseta16 (
    input  wire [15:0] A,
    input  wire [15:0] B,
    output wire [15:0] S,
    output wire        COUT
);

    // carry in of bit 0 from a tie cell, so that synthesis keeps the first EAFA
    wire zero;
    wire unused_one;
    conb_1 tie (.HI(unused_one), .LO(zero));

    // lower half: the carry of each EAFA equals its A
    gdi_eafa_1 eafa0 (.A(A[0]), .B(B[0]), .CIN(zero), .SUM(S[0]));
    genvar i;
    generate
        for (i = 1; i < 8; i = i + 1) begin : lower
            gdi_eafa_1 eafa (.A(A[i]), .B(B[i]), .CIN(A[i-1]), .SUM(S[i]));
        end
    endgenerate

    // upper half: exact, with carry in A[7]
    eahseta16_upper upper (.A(A[15:8]), .B(B[15:8]), .CI(A[7]), .S(S[15:8]), .COUT(COUT));

endmodule

// Exact upper half: a 4-bit ripple part with carry in CI, and a 4-bit carry-select part on its
// carry. Written as behaviour; flow/cells_adders.v maps its full adders to gdi_fa_1 once the library
// holds that cell.
module eahseta16_upper (
    input  wire [7:0] A,
    input  wire [7:0] B,
    input  wire       CI,
    output wire [7:0] S,
    output wire       COUT
);

    // ripple part
    wire [4:0] ripple = {1'b0, A[3:0]} + {1'b0, B[3:0]} + {4'b0, CI};
    assign S[3:0] = ripple[3:0];

    // carry-select part
    wire [4:0] sum0 = {1'b0, A[7:4]} + {1'b0, B[7:4]};
    wire [4:0] sum1 = {1'b0, A[7:4]} + {1'b0, B[7:4]} + 5'd1;
    assign {COUT, S[7:4]} = ripple[4] ? sum1 : sum0;

endmodule

`default_nettype wire
