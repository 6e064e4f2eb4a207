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
    logic [11:0]        clamped_gain;
    logic signed [23:0] trend;
    logic [8:0]         block_count;
    logic               trend_seen;
    logic               trend_negative;
    logic [2:0]         alternations;

    // size and sign of the change, then its shifted magnitude
    // The magnitude is shifted and the sign put back, so a small update truncates to zero from
    // either side.
    // The clamp limits are moved by the magnitude on the same edge, for either direction, so that
    // the update compares the accumulator alone. A write of gain_min or gain_max therefore takes
    // effect one edge later.
    logic [24:0]               change_size;
    logic [StepBits-1:0]       magnitude_next;
    logic [StepBits-1:0]       magnitude;
    logic                      size_negative;
    logic                      change_negative;
    logic signed [AccBits+1:0] low;
    logic signed [AccBits+1:0] high;
    logic signed [AccBits+1:0] step_wide;
    logic signed [AccBits+1:0] low_up;
    logic signed [AccBits+1:0] high_up;
    logic signed [AccBits+1:0] low_down;
    logic signed [AccBits+1:0] high_down;

    assign magnitude_next = StepBits'(change_size >> shift);
    assign low            = $signed({2'b00, gain_min, Frac'(0)});
    assign high           = $signed({2'b00, gain_max, Frac'(0)});
    assign step_wide      = (AccBits+2)'($signed({1'b0, magnitude_next}));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            change_size     <= '0;
            magnitude       <= '0;
            size_negative   <= 1'b0;
            change_negative <= 1'b0;
            low_up          <= '0;
            high_up         <= '0;
            low_down        <= '0;
            high_down       <= '0;
        end else begin
            change_size     <= residue_now < residue_before ? residue_before - residue_now
                                                             : residue_now - residue_before;
            size_negative   <= residue_now < residue_before;
            magnitude       <= magnitude_next;
            change_negative <= size_negative;
            low_up          <= low - step_wide;
            high_up         <= high - step_wide;
            low_down        <= low + step_wide;
            high_down       <= high + step_wide;
        end
    end

    // update
    // The sign comes from a register of its own at the start of the edge, so the totals, clamps and
    // trends are formed for both directions and the sign only selects among them.
    logic                      negative;
    logic signed [AccBits+1:0] magnitude_wide;
    logic signed [AccBits+1:0] total_up;
    logic signed [AccBits+1:0] total_down;
    logic signed [AccBits+1:0] accumulator;
    logic                      clamp_low;
    logic                      clamp_high;
    logic [AccBits-1:0]        total;

    assign negative       = change_negative ^ sign;
    assign magnitude_wide = (AccBits+2)'($signed({1'b0, magnitude}));
    assign total_up       = $signed({2'b00, gacc}) + magnitude_wide;
    assign total_down     = $signed({2'b00, gacc}) - magnitude_wide;
    assign accumulator    = $signed({2'b00, gacc});
    assign clamp_low      = negative ? accumulator <= low_down : accumulator <= low_up;
    assign clamp_high     = negative ? accumulator >= high_down : accumulator >= high_up;
    assign total          = negative ? total_down[AccBits-1:0] : total_up[AccBits-1:0];

    // block trend
    logic signed [23:0] magnitude_trend;
    logic signed [23:0] trend_up;
    logic signed [23:0] trend_down;
    logic signed [23:0] trend_next;
    logic               reversal_up;
    logic               reversal_down;
    logic               block_end;
    logic               reversal;

    assign magnitude_trend = 24'($signed({1'b0, magnitude}));
    assign trend_up        = trend + magnitude_trend;
    assign trend_down      = trend - magnitude_trend;
    assign reversal_up     = trend_up != 0 && trend_seen && (trend_up < 0) != trend_negative;
    assign reversal_down   = trend_down != 0 && trend_seen && (trend_down < 0) != trend_negative;
    assign trend_next      = negative ? trend_down : trend_up;
    assign reversal        = negative ? reversal_down : reversal_up;
    assign block_end       = block_count == 9'(GearBlock - 1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gacc           <= {12'(ResetGain), Frac'(0)};
            clamped_gain   <= '0;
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
            // The clamp sets only failed and the clamped gain, and the trend and gear move on a
            // clamping edge too, so that the comparisons drive no wide multiplexer.
            gacc <= total;
            if (clamp_low || clamp_high) begin
                failed       <= 1'b1;
                clamped_gain <= clamp_low ? gain_min : gain_max;
            end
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

    assign gain = failed ? clamped_gain : gacc[AccBits-1:Frac];

endmodule
