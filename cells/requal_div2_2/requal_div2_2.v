`timescale 1ns / 1ps

// CML divide-by-2 from two latches. I takes Q_N as CK rises and Q takes I
// as CK falls, so Q follows I by a quarter of the output period. It has no
// reset and starts with I and Q low.
module requal_div2_2 (
    input  wire CK,
    input  wire CK_N,
    output reg  I = 1'b0,
    output reg  I_N = 1'b1,
    output reg  Q = 1'b0,
    output reg  Q_N = 1'b1,
    input  wire VBN,
    inout  wire VCC,
    inout  wire VEE
);

    always @(posedge CK) begin
        I <= Q_N;
        I_N <= Q;
    end

    always @(negedge CK) begin
        Q <= I;
        Q_N <= I_N;
    end

    // begin generated specify (char/)
    // Written by char/characterise.tcl from the requal_tt Liberty, slew 25 ps and load 20 fF.
    specify
        (posedge CK => (I +: Q_N)) = (0.0153, 0.0183);
        (negedge CK_N => (I_N +: Q)) = (0.0152, 0.0185);
        (negedge CK => (Q +: I)) = (0.0151, 0.0180);
        (posedge CK_N => (Q_N +: I_N)) = (0.0150, 0.0180);
    endspecify
    // end generated specify
endmodule
