// Lock detector: acquisition count in the FLL, drift and cycle-slip tests in tracking
//
// Lock is declared after 512 consecutive FLL edges with both window flags low at +-0.4 T and vtune
// inside the accept thresholds. In tracking, each pair of looks at the two windows places the
// divider edge in one of five zones, and a zone change that holds asks for a divider release.
// Because a release lands the edge where the divider delay puts it, the zone after a drift stays,
// while after a cycle slip the release moves the edge by a period and the changed zone is a slip.
`timescale 1ns / 1ps

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic acquire,
    input  logic tracking,
    input  logic armed,
    input  logic wide,
    input  logic early,
    input  logic late,
    input  logic vt_low,
    input  logic vt_high,
    output logic locked,
    output logic slip,
    output logic drift
);

    localparam int LockCycles = 512;
    localparam int StableZones = 8;
    localparam int ChangedZones = 3;

    localparam logic [2:0] Inside = 3'd0;
    localparam logic [2:0] LateNear = 3'd1;
    localparam logic [2:0] LateFar = 3'd2;
    localparam logic [2:0] EarlyNear = 3'd3;
    localparam logic [2:0] EarlyFar = 3'd4;
    localparam logic [2:0] Unknown = 3'd7;

    // acquisition count
    logic [9:0] clean_count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_count <= '0;
            locked      <= 1'b0;
        end else if (!acquire) begin
            clean_count <= '0;
            locked      <= 1'b0;
        end else if (early || late || vt_low || vt_high) begin
            clean_count <= '0;
        end else if (clean_count == 10'(LockCycles - 1)) begin
            locked <= 1'b1;
        end else begin
            clean_count <= clean_count + 10'd1;
        end
    end

    // zone of each pair of looks
    // wide is the window that was selected for the edge whose flags arrive now. A wide flag
    // without the narrow flag of the same side, or flags on both sides, give no zone.
    logic       narrow_seen;
    logic       narrow_early;
    logic       narrow_late;
    logic [2:0] zone;
    logic       zone_ready;

    always_comb begin
        if (early && late || (wide && late && !narrow_late) || (wide && early && !narrow_early)
            || narrow_early && narrow_late)
            zone = Unknown;
        else if (early) zone = EarlyFar;
        else if (late) zone = LateFar;
        else if (narrow_early) zone = EarlyNear;
        else if (narrow_late) zone = LateNear;
        else zone = Inside;
    end

    assign zone_ready = armed && wide && narrow_seen;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            narrow_seen  <= 1'b0;
            narrow_early <= 1'b0;
            narrow_late  <= 1'b0;
        end else if (!armed || wide) begin
            narrow_seen  <= 1'b0;
            narrow_early <= 1'b0;
            narrow_late  <= 1'b0;
        end else begin
            narrow_seen  <= 1'b1;
            narrow_early <= early;
            narrow_late  <= late;
        end
    end

    // reference zone after each release, and zone changes
    logic       reference_valid;
    logic [2:0] reference_zone;
    logic [2:0] candidate_zone;
    logic [3:0] candidate_count;
    logic       compare_pending;
    logic [2:0] before_release;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_valid <= 1'b0;
            reference_zone  <= Inside;
            candidate_zone  <= Unknown;
            candidate_count <= '0;
            compare_pending <= 1'b0;
            before_release  <= Inside;
            slip            <= 1'b0;
            drift           <= 1'b0;
        end else begin
            slip  <= 1'b0;
            drift <= 1'b0;
            if (!tracking) begin
                reference_valid <= 1'b0;
                candidate_zone  <= Unknown;
                candidate_count <= '0;
                compare_pending <= 1'b0;
            end else if (!armed) begin
                reference_valid <= 1'b0;
                candidate_zone  <= Unknown;
                candidate_count <= '0;
            end else if (zone_ready) begin
                if (zone == Unknown || zone != candidate_zone) begin
                    candidate_zone  <= zone;
                    candidate_count <= zone == Unknown ? 4'd0 : 4'd1;
                end else if (candidate_count != 4'hf) begin
                    candidate_count <= candidate_count + 4'd1;
                end

                // a new reference once the zone has held after a release
                if (!reference_valid && zone != Unknown && zone == candidate_zone
                    && candidate_count == 4'(StableZones - 1)) begin
                    reference_valid <= 1'b1;
                    reference_zone  <= zone;
                    if (compare_pending) begin
                        compare_pending <= 1'b0;
                        slip            <= zone != before_release;
                    end
                end

                // a held change of zone asks for a release
                if (reference_valid && zone != Unknown && zone != reference_zone && zone == candidate_zone
                    && candidate_count == 4'(ChangedZones - 1)) begin
                    reference_valid <= 1'b0;
                    compare_pending <= 1'b1;
                    before_release  <= zone;
                    drift           <= 1'b1;
                end
            end
        end
    end

endmodule
