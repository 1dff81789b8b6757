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
    // Written by char/characterise.tcl from the requal_tt Liberty, slew 25 ps and load 20 fF.
    specify
        (D => Q) = (0.0080, 0.0079);
        (D_N => Q_N) = (0.0080, 0.0079);
        (posedge CK => (Q +: D)) = (0.0077, 0.0126);
        (negedge CK_N => (Q_N +: D_N)) = (0.0077, 0.0126);
        $setup(D, negedge CK, 0.0047);
        $hold(negedge CK, D, 0.0109);
        $setup(D_N, posedge CK_N, 0.0047);
        $hold(posedge CK_N, D_N, 0.0109);
    endspecify
    // end generated specify
endmodule
