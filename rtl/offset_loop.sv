// Slicer offset loop: an integrator of the slicer sign that drives the two's complement trim
//
// Every enabled edge moves the integrator up on a high sign and down on a low one, fast while
// fast is set and sixteen times slower otherwise, so the trim settles where the sign averages one
// half. A positive trim must move the slicer threshold toward a late decision.
`timescale 1ns / 1ps

module offset_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fast,
    input  logic       sign,
    output logic [5:0] trim
);

    // trim in the top 6 bits, fast steps are 16 LSB (one trim step in 8 edges), slow steps 1 LSB
    localparam logic signed [12:0] Top = 13'sd4095;
    localparam logic signed [12:0] Bottom = -13'sd4096;

    logic signed [12:0] integrator;
    logic signed [13:0] moved;
    logic signed [13:0] step;

    assign step  = fast ? 14'sd16 : 14'sd1;
    assign moved = sign ? integrator + step : integrator - step;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
        end else if (enable) begin
            if (moved > Top) integrator <= Top;
            else if (moved < Bottom) integrator <= Bottom;
            else integrator <= moved[12:0];
        end
    end

    assign trim = integrator[12:7];

endmodule
