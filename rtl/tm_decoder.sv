// ------------------------------------------------------------------------------
// tm_decoder.sv    test-port frame decoder
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module tm_decoder (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       TEN,
    input  logic       TRST_N,
    input  logic       CLR_N,
    output logic [3:0] PATH
);

    localparam logic [15:0] KEY    = 16'h5AC3;
    localparam int          LENGTH = 24;

    logic [23:0] frame;
    logic [4:0]  count;
    logic        shifting;
    logic        valid;
    logic        reset_n;

    // TRST_N from the pad and CLR_N from the test domain both clear
    assign reset_n = TRST_N & CLR_N;

    assign valid = count == 5'(LENGTH) && frame[23:8] == KEY && frame[7:2] == 6'd0;

    // shift register and bit count, the count held once past the frame length
    always_ff @(posedge TCK or negedge reset_n) begin
        if (!reset_n) begin
            frame    <= '0;
            count    <= '0;
            shifting <= 1'b0;
        end else if (TEN) begin
            frame    <= {frame[22:0], TDI};
            count    <= shifting ? (count == 5'(LENGTH + 1) ? count : count + 5'd1) : 5'd1;
            shifting <= 1'b1;
        end else begin
            count    <= '0;
            shifting <= 1'b0;
        end
    end

    // apply on the first edge after TEN falls
    always_ff @(posedge TCK or negedge reset_n) begin
        if (!reset_n)
            PATH <= '0;
        else if (!TEN && shifting)
            PATH <= valid ? 4'b0001 << frame[1:0] : 4'b0000;
    end

endmodule
