// Register for the compile test of the mode walk
`timescale 1ns/1ps

module modes_register (
    input  logic clock,
    input  logic data,
    output logic stored
);

    always_ff @(posedge clock)
        stored <= data;

endmodule
