// DTC gain calibration by sign-error LMS on the residue change
//
// The residues of an edge arrive two edges ahead of its slicer sign. The residue change is
// registered on the first edge, its magnitude shifted down by the gear and its sign on the second,
// and on the third the gain accumulator moves by that magnitude, negated when the sign and the
// change disagree. The updates of each 512-edge block are summed, and every fourth reversal of that
// sum's sign slows the gear by one step. A gain that reaches the minimum or maximum register sets
// failed and holds from then on.
`timescale 1ns / 1ps

module dtc_cal #(
    parameter int ResetGain = 3304,
    parameter int Frac = 10,
    parameter int ShiftFast = 12,
    parameter int ShiftSlow = 18,
    parameter int GearBlock = 512,
    parameter int GearAlternations = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        load,
    input  logic [11:0] load_gain,
    input  logic [11:0] gain_min,
    input  logic [11:0] gain_max,
    input  logic [24:0] residue_now,
    input  logic [24:0] residue_before,
    input  logic        sign,
    output logic [11:0] gain,
    output logic [4:0]  shift,
    output logic        failed
);

    localparam int AccBits = 12 + Frac;
    // the change is at most 2^24, so a shift of 12 or more leaves 13 bits
    localparam int StepBits = 13;

    logic [AccBits-1:0] gacc;
    logic signed [23:0] trend;
    logic [8:0]         block_count;
    logic               trend_seen;
    logic               trend_negative;
    logic [2:0]         alternations;

    // change, then shifted magnitude and its sign
    // The magnitude is shifted and the sign put back, so a small update truncates to zero from
    // either side.
    logic signed [25:0]  change;
    logic [24:0]         change_size;
    logic [StepBits-1:0] magnitude;
    logic                change_negative;

    assign change_size = change[25] ? 25'(-change) : 25'(change);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            change          <= '0;
            magnitude       <= '0;
            change_negative <= 1'b0;
        end else begin
            change          <= $signed({1'b0, residue_now}) - $signed({1'b0, residue_before});
            magnitude       <= StepBits'(change_size >> shift);
            change_negative <= change[25];
        end
    end

    // update
    logic                      negative;
    logic signed [StepBits:0]  update;
    logic signed [AccBits+1:0] total;
    logic signed [AccBits+1:0] low;
    logic signed [AccBits+1:0] high;
    logic                      clamp_low;
    logic                      clamp_high;

    assign negative   = change_negative ^ sign;
    assign update     = negative ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
    assign total      = $signed({2'b00, gacc}) + (AccBits+2)'(update);
    assign low        = $signed({2'b00, gain_min, Frac'(0)});
    assign high       = $signed({2'b00, gain_max, Frac'(0)});
    assign clamp_low  = total <= low;
    assign clamp_high = total >= high;

    // block trend
    logic signed [23:0] trend_next;
    logic               block_end;
    logic               reversal;

    assign trend_next = trend + 24'(update);
    assign block_end  = block_count == 9'(GearBlock - 1);
    assign reversal   = trend_next != 0 && trend_seen && (trend_next < 0) != trend_negative;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gacc           <= {12'(ResetGain), Frac'(0)};
            shift          <= 5'(ShiftFast);
            failed         <= 1'b0;
            trend          <= '0;
            block_count    <= '0;
            trend_seen     <= 1'b0;
            trend_negative <= 1'b0;
            alternations   <= '0;
        end else if (load) begin
            gacc           <= {load_gain, Frac'(0)};
            shift          <= 5'(ShiftFast);
            failed         <= 1'b0;
            trend          <= '0;
            block_count    <= '0;
            trend_seen     <= 1'b0;
            trend_negative <= 1'b0;
            alternations   <= '0;
        end else if (enable && !failed) begin
            if (clamp_low || clamp_high) begin
                gacc   <= clamp_low ? {gain_min, Frac'(0)} : {gain_max, Frac'(0)};
                failed <= 1'b1;
            end else begin
                gacc <= total[AccBits-1:0];
                if (block_end) begin
                    trend       <= '0;
                    block_count <= '0;
                    if (trend_next != 0) begin
                        trend_seen     <= 1'b1;
                        trend_negative <= trend_next < 0;
                    end
                    if (reversal) begin
                        if (alternations == 3'(GearAlternations - 1)) begin
                            alternations <= '0;
                            if (shift < 5'(ShiftSlow)) shift <= shift + 5'd1;
                        end else begin
                            alternations <= alternations + 3'd1;
                        end
                    end
                end else begin
                    trend       <= trend_next;
                    block_count <= block_count + 9'd1;
                end
            end
        end
    end

    assign gain = gacc[AccBits-1:Frac];

endmodule
