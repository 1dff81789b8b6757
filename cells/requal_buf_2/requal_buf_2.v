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
    // Written by char/characterise.tcl from the requal_tt Liberty, slew 25 ps and load 20 fF.
    specify
        (A => Y) = (0.0042, 0.0060);
        (A_N => Y_N) = (0.0042, 0.0060);
    endspecify
    // end generated specify
endmodule
