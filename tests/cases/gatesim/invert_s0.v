// Deliberate test bug: S[0] of the block is inverted on its way out.
// The test renames the block's own module to proof_top_core in a copy of its netlist.
module proof_top (A, B, S, COUT, SLICE_IN, SLICE_OUT);
    input [15:0] A;
    input [15:0] B;
    output [15:0] S;
    output COUT;
    input [2:0] SLICE_IN;
    output [6:0] SLICE_OUT;

    wire [15:0] core_s;
    proof_top_core core (.A(A), .B(B), .S(core_s), .COUT(COUT), .SLICE_IN(SLICE_IN), .SLICE_OUT(SLICE_OUT));
    assign S = core_s ^ 16'h0001;
endmodule
