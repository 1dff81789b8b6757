`timescale 1ns / 1ps

// CML D-latch, transparent while CK is high. Each output rail follows its
// own data rail (Q from D, Q_N from D_N) and holds while CK is low.
module requal_dlat_2 (
    input  wire D,
    input  wire D_N,
    input  wire CK,
    input  wire CK_N,
    output reg  Q,
    output reg  Q_N,
    input  wire VBN,
    inout  wire VCC,
    inout  wire VEE
);

    always @(*) begin
        if (CK) begin
            Q = D;
            Q_N = D_N;
        end
    end

    // begin generated specify (char/)
    // end generated specify
endmodule
