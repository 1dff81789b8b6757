`timescale 1ns / 1ps

// Fill cell with the rails and the bias rail only.
module requal_fill_1 (
    inout  wire VCC,
    inout  wire VEE,
    input  wire VBN
);
endmodule
