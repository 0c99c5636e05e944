// Proving block: the adder and a slice of the row cells it leaves out

`default_nettype none

module proof_top (
    input  wire [15:0] A,
    input  wire [15:0] B,
    output wire [15:0] S,
    output wire        COUT,
    input  wire [2:0]  SLICE_IN,
    output wire [6:0]  SLICE_OUT
);

    eahseta16 adder (.A(A), .B(B), .S(S), .COUT(COUT));

    // every row cell once, each output on a port so that the floorplan keeps it
    inv_1      slice_inv   (.A(SLICE_IN[0]), .Y(SLICE_OUT[0]));
    gdi_and2_1 slice_and   (.A(SLICE_IN[0]), .B(SLICE_IN[1]), .X(SLICE_OUT[1]));
    gdi_mux2_1 slice_mux   (.A0(SLICE_IN[0]), .A1(SLICE_IN[1]), .S(SLICE_IN[2]), .X(SLICE_OUT[2]));
    buf_2      slice_buf   (.A(SLICE_IN[2]), .X(SLICE_OUT[3]));
    inv_4      slice_inv4  (.A(SLICE_IN[1]), .Y(SLICE_OUT[4]));
    gdi_or2_1  slice_or    (.A(SLICE_IN[1]), .B(SLICE_IN[2]), .X(SLICE_OUT[5]));
    gdi_mux2_2 slice_mux2  (.A0(SLICE_IN[1]), .A1(SLICE_IN[0]), .S(SLICE_IN[2]), .X(SLICE_OUT[6]));

endmodule

`default_nettype wire
