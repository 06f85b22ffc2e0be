// Test-mode register
`timescale 1ns/1ps

module bhamix_tm (
    input  logic tm_clk,
    input  logic tm_sdi,
    input  logic tm_load,
    input  logic rst_n,
    output logic pd,
    output logic lo_only,
    output logic readout,
    output logic tm_sdo
);

    localparam logic [5:0] KEY = 6'b101101;

    logic [7:0] frame;

    // Shift the frame in MSB first
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n)
            frame <= 8'd0;
        else if (!tm_load)
            frame <= {frame[6:0], tm_sdi};
    end

    // Decode before the flops so that a change between two modes cannot
    // glitch a third mode line on its way to the analog core.
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n) begin
            pd      <= 1'b0;
            lo_only <= 1'b0;
            readout <= 1'b0;
        end else if (tm_load && frame[7:2] == KEY) begin
            pd      <= (frame[1:0] == 2'b11);
            lo_only <= (frame[1:0] == 2'b01);
            readout <= (frame[1:0] == 2'b10);
        end
    end

    assign tm_sdo = frame[7];

endmodule
