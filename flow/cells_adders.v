// Full adders of the block mapped to gdi_fa_1. The flow's synthesis extracts full and half adders
// from the gate netlist as $fa cells and maps them through this file (ADDER_MAP_FILE). A $fa with
// a constant input is a half adder, for which the library has no cell, so it is written back as
// gates and mapped with the rest of the logic.

(* techmap_celltype = "$fa" *)
module _epilay_fa (A, B, C, X, Y);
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
        for (i = 0; i < WIDTH; i = i + 1) begin : bit
            if (_TECHMAP_CONSTVAL_A_[i] === 1'b0 || _TECHMAP_CONSTVAL_A_[i] === 1'b1 ||
                _TECHMAP_CONSTVAL_B_[i] === 1'b0 || _TECHMAP_CONSTVAL_B_[i] === 1'b1 ||
                _TECHMAP_CONSTVAL_C_[i] === 1'b0 || _TECHMAP_CONSTVAL_C_[i] === 1'b1) begin : half
                assign Y[i] = A[i] ^ B[i] ^ C[i];
                assign X[i] = (A[i] & B[i]) | (A[i] & C[i]) | (B[i] & C[i]);
            end else begin : full
                gdi_fa_1 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
            end
        end
    endgenerate
endmodule
