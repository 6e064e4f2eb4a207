// Lock detector: acquisition count in the FLL, divider edge watch and cycle-slip tests in tracking
//
// Lock is declared after 512 consecutive FLL edges with both window flags low at +-0.4 T and vtune
// inside the accept thresholds. In tracking each narrow and wide look places the divider edge in
// one of five zones, and a zone that holds for three looks is taken. A change that only a slip can
// make ends the lock at once, and every other change is checked by a single-count modulus step of
// one oscillator period, whose landing zone tells a drift from a slip. A drift past +-0.75 T keeps
// that step, and a crossing of +-0.4 T takes it back once the landing has been read.
`timescale 1ns / 1ps

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic acquire,
    input  logic armed,
    input  logic wsel,
    input  logic early,
    input  logic late,
    input  logic vt_low,
    input  logic vt_high,
    input  logic step_taken,
    output logic locked,
    output logic slip,
    output logic step_request,
    output logic step_down
);

    localparam int LockCycles = 512;
    localparam int HeldLooks = 3;
    localparam int CheckLimit = 48;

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

    // zone of the latest narrow and wide looks
    // The flags read at an edge were registered one edge after the edge they describe, whose
    // window was selected one edge before that, so the window follows wsel by one edge. A wide
    // flag without the narrow flag of the same side, or flags on both sides, give no zone.
    logic wide;
    logic narrow_seen;
    logic narrow_early;
    logic narrow_late;
    logic wide_seen;
    logic wide_early;
    logic wide_late;
    logic blank;

    logic       look_narrow_early;
    logic       look_narrow_late;
    logic       look_wide_early;
    logic       look_wide_late;
    logic       zone_valid;
    logic [2:0] zone;

    assign look_narrow_early = wide ? narrow_early : early;
    assign look_narrow_late  = wide ? narrow_late : late;
    assign look_wide_early   = wide ? early : wide_early;
    assign look_wide_late    = wide ? late : wide_late;
    assign zone_valid        = armed && !blank && (wide ? narrow_seen : wide_seen);

    always_comb begin
        if (look_narrow_early && look_narrow_late || look_wide_early && look_wide_late
            || look_wide_late && !look_narrow_late || look_wide_early && !look_narrow_early)
            zone = Unknown;
        else if (look_wide_early) zone = EarlyFar;
        else if (look_wide_late) zone = LateFar;
        else if (look_narrow_early) zone = EarlyNear;
        else if (look_narrow_late) zone = LateNear;
        else zone = Inside;
    end

    // zone that has held for three looks
    logic [2:0] held_zone;
    logic [1:0] held_count;
    logic       taken;

    assign taken = zone_valid && zone != Unknown && zone == held_zone && held_count == 2'(HeldLooks - 2);

    // checks of the divider edge
    localparam logic [2:0] Landing = 3'd0;
    localparam logic [2:0] Watch = 3'd1;
    localparam logic [2:0] Stepping = 3'd2;
    localparam logic [2:0] Reading = 3'd3;

    // what the landing of a step is compared with
    localparam logic [1:0] AfterRelease = 2'd0;
    localparam logic [1:0] AfterDrift = 2'd1;
    localparam logic [1:0] AfterProbe = 2'd2;
    localparam logic [1:0] AfterReturn = 2'd3;

    logic [2:0] mode;
    logic [1:0] purpose;
    logic [2:0] reference;
    logic       side_late;
    logic [5:0] check_timer;

    // zones one period earlier and later than the zone near the edge of the window on one side
    logic [2:0] across;
    logic [2:0] near_side;

    assign across    = side_late ? EarlyNear : LateNear;
    assign near_side = side_late ? LateNear : EarlyNear;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wide         <= 1'b0;
            narrow_seen  <= 1'b0;
            narrow_early <= 1'b0;
            narrow_late  <= 1'b0;
            wide_seen    <= 1'b0;
            wide_early   <= 1'b0;
            wide_late    <= 1'b0;
            blank        <= 1'b0;
            held_zone    <= Unknown;
            held_count   <= '0;
            mode         <= Landing;
            purpose      <= AfterRelease;
            reference    <= Inside;
            side_late    <= 1'b0;
            check_timer  <= '0;
            slip         <= 1'b0;
            step_request <= 1'b0;
            step_down    <= 1'b0;
        end else begin
            wide         <= wsel;
            slip         <= 1'b0;
            step_request <= 1'b0;

            // looks
            if (!armed || blank || step_taken) begin
                narrow_seen <= 1'b0;
                wide_seen   <= 1'b0;
            end else if (wide) begin
                wide_seen  <= 1'b1;
                wide_early <= early;
                wide_late  <= late;
            end else begin
                narrow_seen  <= 1'b1;
                narrow_early <= early;
                narrow_late  <= late;
            end
            blank <= step_taken;

            if (!armed || step_taken) begin
                held_zone  <= Unknown;
                held_count <= '0;
            end else if (zone_valid) begin
                if (zone == Unknown || zone != held_zone) begin
                    held_zone  <= zone;
                    held_count <= '0;
                end else if (held_count != 2'(HeldLooks - 1)) begin
                    held_count <= held_count + 2'd1;
                end
            end

            // checks
            check_timer <= mode == Watch || check_timer == 6'h3f ? '0 : check_timer + 6'd1;
            if (!armed) begin
                mode        <= Landing;
                purpose     <= AfterRelease;
                check_timer <= '0;
            end else begin
                case (mode)
                    Landing: if (taken) begin
                        if (zone == Inside) begin
                            reference <= Inside;
                            mode      <= Watch;
                        end else begin
                            side_late    <= zone == LateNear || zone == LateFar;
                            step_request <= 1'b1;
                            step_down    <= zone == LateNear || zone == LateFar;
                            purpose      <= AfterRelease;
                            mode         <= Stepping;
                        end
                    end

                    Watch: if (taken && zone != reference) begin
                        if (reference == Inside && (zone == LateNear || zone == EarlyNear)
                            || zone == Inside) begin
                            side_late    <= zone == LateNear || reference == LateNear;
                            step_request <= 1'b1;
                            step_down    <= zone == LateNear || reference == LateNear;
                            purpose      <= AfterProbe;
                            mode         <= Stepping;
                        end else if (reference == LateNear && zone == LateFar
                                     || reference == EarlyNear && zone == EarlyFar) begin
                            side_late    <= zone == LateFar;
                            step_request <= 1'b1;
                            step_down    <= zone == LateFar;
                            purpose      <= AfterDrift;
                            mode         <= Stepping;
                        end else begin
                            slip <= 1'b1;
                        end
                    end

                    Stepping: if (step_taken) mode <= Reading;

                    Reading: if (taken) begin
                        case (purpose)
                            AfterRelease: if (zone == Inside || zone == across) begin
                                reference <= zone;
                                mode      <= Watch;
                            end else begin
                                slip <= 1'b1;
                            end
                            AfterDrift: if (zone == Inside) begin
                                reference <= Inside;
                                mode      <= Watch;
                            end else begin
                                slip <= 1'b1;
                            end
                            AfterProbe: if (zone == across) begin
                                step_request <= 1'b1;
                                step_down    <= !side_late;
                                purpose      <= AfterReturn;
                                mode         <= Stepping;
                            end else begin
                                slip <= 1'b1;
                            end
                            default: if (zone == Inside || zone == near_side) begin
                                reference <= zone;
                                mode      <= Watch;
                            end else begin
                                slip <= 1'b1;
                            end
                        endcase
                    end

                    default: mode <= Landing;
                endcase

                if (mode != Watch && check_timer == 6'(CheckLimit)) slip <= 1'b1;
            end
        end
    end

endmodule
