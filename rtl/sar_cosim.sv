// SAR wrapper for ngspice d_cosim
`timescale 1ns / 1ps

// Icarus under d_cosim takes one input and one output vector, first-listed
// node as the MSB. Ports are nets, since VPI cannot drive a variable.
module sar_cosim (
    input  wire [2:0] inputs,
    output wire [5:0] outputs
);

    sar trim (
        .clk  (inputs[2]),
        .rst_n(inputs[1]),
        .cmp  (inputs[0]),
        .code (outputs[5:1]),
        .done (outputs[0])
    );

endmodule
