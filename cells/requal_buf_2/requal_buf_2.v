`timescale 1ns / 1ps

// CML buffer, each output rail follows its own input rail.
module requal_buf_2 (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N,
    input  wire VBN,
    inout  wire VCC,
    inout  wire VEE
);

    assign Y = A;
    assign Y_N = A_N;

    // begin generated specify (char/)
    // The characteriser writes this part.
    // end generated specify
endmodule
