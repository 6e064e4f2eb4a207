// Two-flop synchroniser for asynchronous inputs, on the falling clock edge
`timescale 1ns / 1ps

module sync_bits #(
    parameter int Width = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] async_in,
    output logic [Width-1:0] sync_out
);

    logic [Width-1:0] stage;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage    <= '0;
            sync_out <= '0;
        end else begin
            stage    <= async_in;
            sync_out <= stage;
        end
    end

endmodule
