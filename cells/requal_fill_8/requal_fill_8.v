`timescale 1ns / 1ps

// Fill cell with the rails and the bias rail only.
module requal_fill_8 (
    inout  wire VCC,
    inout  wire VEE,
    input  wire VBN
);
endmodule
