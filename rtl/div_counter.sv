// Divider edge counter in the div_clk domain, read in the reference domain through Gray code
//
// A binary counter runs on every rising edge of div_clk and its Gray image is registered there, so
// only one bit changes per edge. The reference side synchronises the Gray word on two falling edges
// and registers it back in binary. The reset is released while the divider is held, so div_clk is
// quiet at that moment.
`timescale 1ns / 1ps

module div_counter #(
    parameter int Width = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             div_clk,
    output logic [Width-1:0] count
);

    // divider domain
    logic [Width-1:0] binary;
    logic [Width-1:0] binary_next;
    logic [Width-1:0] gray;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // reference domain
    logic [Width-1:0] gray_sync;

    sync_bits #(.Width(Width)) crossing (
        .clk      (clk),
        .rst_n    (rst_n),
        .async_in (gray),
        .sync_out (gray_sync)
    );

    logic [Width-1:0] binary_sync;

    for (genvar i = 0; i < Width; i++) begin : gray_to_binary
        assign binary_sync[i] = ^gray_sync[Width-1:i];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else count <= binary_sync;
    end

endmodule
