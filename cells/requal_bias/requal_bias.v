`timescale 1ns / 1ps

// Bias generator with no logic, so VBN is left undriven in simulation.
module requal_bias (
    output wire VBN,
    inout  wire VCC,
    inout  wire VEE
);
endmodule
