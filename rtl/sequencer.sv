// Start-up and acquisition sequencer of the synthesizer
//
// After the bias wait and the vtune preset, a binary search keeps each trial bank bit while the
// divider still counts at least 312 edges in 312 reference cycles, and two 625-cycle counts on the
// result and its slower neighbour keep the band nearer the channel. The FLL then closes on a fresh
// divider release, and a time-out, a one-sided PFD or vtune outside the accept thresholds steps the
// band toward the side the loop pushes, with a new search after two retries. On lock the pump hands
// over to the Gm, the divider is released once more 64 cycles later, and from then on the lock
// detector keeps the divider edge near the DTC edge by single-count modulus steps.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bias_enable,
    input  logic        restart,
    input  logic [11:0] blanking,
    input  logic [11:0] timeout,
    input  logic [9:0]  div_count,
    input  logic        early,
    input  logic        late,
    input  logic        vt_low,
    input  logic        vt_high,
    input  logic        step_taken,
    output logic [3:0]  state,
    output logic [4:0]  band,
    output logic        div_rst,
    output logic        cp_en,
    output logic        cp_preset,
    output logic        wsel,
    output logic        vt_mode,
    output logic        gm_en,
    output logic        lock,
    output logic        step_request,
    output logic        step_down,
    output logic        offset_run,
    output logic        offset_fast,
    output logic        cal_run,
    output logic [1:0]  retries,
    output logic        search_repeated,
    output logic        slip_seen
);

    // states
    localparam logic [3:0] Idle = 4'd0;
    localparam logic [3:0] BiasWait = 4'd1;
    localparam logic [3:0] Preset = 4'd2;
    localparam logic [3:0] Search = 4'd3;
    localparam logic [3:0] Final = 4'd4;
    localparam logic [3:0] FllRelease = 4'd5;
    localparam logic [3:0] Fll = 4'd6;
    localparam logic [3:0] Track = 4'd7;

    // timing in reference cycles
    localparam int BiasCycles = 312;
    localparam int PresetCycles = 64;
    localparam int SettleCycles = 16;
    localparam int SearchWindow = 312;
    localparam int FinalWindow = 625;
    localparam int ReleaseCycles = 2;
    localparam int PairCheck = 4;
    localparam int PumpDelay = 6;
    localparam int PairTries = 3;
    localparam int OneSidedCycles = 256;
    localparam int TrackRelease = 64;
    localparam int ReleaseQuiet = 10;
    localparam int ModeBlank = 16;
    localparam int OffsetFastCycles = 256;

    logic [12:0] timer;
    logic [4:0]  base;
    logic [2:0]  bit_index;
    logic        final_second;
    logic [9:0]  count_start;
    logic [9:0]  count_first;
    logic        side_late;
    logic [8:0]  side_count;
    logic [1:0]  release_count;
    logic [3:0]  quiet;
    logic [1:0]  pair_tries;
    logic        pair_late;

    // divider edges in the current window
    logic [9:0] count;
    logic       faster;
    logic [9:0] distance_first;
    logic [9:0] distance_second;

    assign count           = div_count - count_start;
    assign faster          = count >= 10'(SearchWindow);
    assign distance_first  = count_first > 10'(FinalWindow) ? count_first - 10'(FinalWindow)
                                                              : 10'(FinalWindow) - count_first;
    assign distance_second = count > 10'(FinalWindow) ? count - 10'(FinalWindow) : 10'(FinalWindow) - count;

    // lock detector
    logic armed;
    logic locked;
    logic slip;

    assign armed = state == Track && timer > 13'(TrackRelease) && quiet >= 4'(ReleaseQuiet);

    lock_detect detector (
        .clk          (clk),
        .rst_n        (rst_n),
        .acquire      (state == Fll && timer > 13'(PumpDelay)),
        .armed        (armed),
        .wsel         (wsel),
        .early        (early),
        .late         (late),
        .vt_low       (vt_low),
        .vt_high      (vt_high),
        .step_taken   (step_taken),
        .locked       (locked),
        .slip         (slip),
        .step_request (step_request),
        .step_down    (step_down)
    );

    // FLL exits
    logic       vt_outside;
    logic       fll_fail;
    logic       push_faster;
    logic       track_vt_fail;
    logic [4:0] stepped_band;

    assign vt_outside    = vt_low || vt_high;
    assign fll_fail      = state == Fll && !locked
                           && (timer == {1'b0, timeout} || side_count == 9'(OneSidedCycles)
                               || (timer >= {1'b0, blanking} && vt_outside));
    assign track_vt_fail = state == Track && timer >= 13'(ModeBlank) && vt_outside;
    assign push_faster   = vt_high ? 1'b1 : vt_low ? 1'b0 : side_late;
    assign stepped_band  = push_faster ? (band == 5'd0 ? band : band - 5'd1)
                                       : (band == 5'd31 ? band : band + 5'd1);

    // next state
    // Every output is registered from the next state, so that it changes on the same edge as the
    // state and never passes through the codes between two states.
    logic [3:0]  state_next;
    logic [12:0] timer_next;
    logic [4:0]  band_next;
    logic [4:0]  base_next;
    logic [2:0]  bit_index_next;
    logic        final_second_next;
    logic [9:0]  count_start_next;
    logic [9:0]  count_first_next;
    logic        side_late_next;
    logic [8:0]  side_count_next;
    logic [1:0]  retries_next;
    logic [1:0]  pair_tries_next;
    logic        pair_late_next;
    logic        search_repeated_next;
    logic        slip_seen_next;

    always_comb begin
        state_next           = state;
        timer_next           = timer == 13'h1fff ? timer : timer + 13'd1;
        band_next            = band;
        base_next            = base;
        bit_index_next       = bit_index;
        final_second_next    = final_second;
        count_start_next     = count_start;
        count_first_next     = count_first;
        side_late_next       = side_late;
        side_count_next      = side_count;
        retries_next         = retries;
        pair_tries_next      = pair_tries;
        pair_late_next       = pair_late;
        search_repeated_next = 1'b0;
        slip_seen_next       = 1'b0;

        if (!bias_enable) begin
            state_next = Idle;
            timer_next = '0;
        end else if (restart && state != Idle && state != BiasWait) begin
            state_next   = Preset;
            timer_next   = '0;
            retries_next = '0;
        end else begin
            case (state)
                Idle: begin
                    state_next = BiasWait;
                    timer_next = '0;
                end

                BiasWait: if (timer == 13'(BiasCycles - 1)) begin
                    state_next = Preset;
                    timer_next = '0;
                end

                Preset: if (timer == 13'(PresetCycles - 1)) begin
                    state_next     = Search;
                    timer_next     = '0;
                    base_next      = '0;
                    bit_index_next = 3'd4;
                    band_next      = 5'd16;
                end

                Search: begin
                    if (timer == 13'(SettleCycles)) count_start_next = div_count;
                    if (timer == 13'(SettleCycles + SearchWindow)) begin
                        timer_next = '0;
                        base_next  = faster ? band : base;
                        if (bit_index == 3'd0) begin
                            band_next         = faster ? band : base;
                            final_second_next = 1'b0;
                            if ((faster ? band : base) == 5'd31) begin
                                state_next   = FllRelease;
                                retries_next = '0;
                            end else begin
                                state_next = Final;
                            end
                        end else begin
                            band_next      = (faster ? band : base) | (5'd1 << (bit_index - 3'd1));
                            bit_index_next = bit_index - 3'd1;
                        end
                    end
                end

                Final: begin
                    if (timer == 13'(SettleCycles)) count_start_next = div_count;
                    if (timer == 13'(SettleCycles + FinalWindow)) begin
                        timer_next = '0;
                        if (!final_second) begin
                            count_first_next  = count;
                            final_second_next = 1'b1;
                            band_next         = base + 5'd1;
                        end else begin
                            band_next    = distance_second < distance_first ? base + 5'd1 : base;
                            state_next   = FllRelease;
                            retries_next = '0;
                        end
                    end
                end

                FllRelease: if (timer == 13'(ReleaseCycles - 1)) begin
                    state_next      = Fll;
                    timer_next      = '0;
                    side_count_next = '0;
                    pair_late_next  = 1'b0;
                end

                Fll: begin
                    if (timer == 13'(PairCheck)) pair_late_next = late;
                    if (late && !early) begin
                        side_late_next  = 1'b1;
                        side_count_next = side_late ? side_count + 9'd1 : 9'd1;
                    end else if (early && !late) begin
                        side_late_next  = 1'b0;
                        side_count_next = side_late ? 9'd1 : side_count + 9'd1;
                    end
                    if (timer == 13'(PairCheck + 1) && pair_late && late && pair_tries != 2'(PairTries)) begin
                        state_next      = FllRelease;
                        timer_next      = '0;
                        pair_tries_next = pair_tries + 2'd1;
                    end else if (locked) begin
                        state_next      = Track;
                        timer_next      = '0;
                        pair_tries_next = '0;
                    end else if (fll_fail) begin
                        timer_next      = '0;
                        pair_tries_next = '0;
                        if (retries == 2'd2) begin
                            state_next           = Preset;
                            retries_next         = '0;
                            search_repeated_next = 1'b1;
                        end else begin
                            state_next   = FllRelease;
                            band_next    = stepped_band;
                            retries_next = retries + 2'd1;
                        end
                    end
                end

                Track: begin
                    if (slip) begin
                        state_next     = FllRelease;
                        timer_next     = '0;
                        retries_next   = '0;
                        slip_seen_next = 1'b1;
                    end else if (track_vt_fail) begin
                        state_next   = FllRelease;
                        timer_next   = '0;
                        band_next    = stepped_band;
                        retries_next = '0;
                    end
                end

                default: begin
                    state_next = Idle;
                    timer_next = '0;
                end
            endcase
        end
    end

    // divider releases
    // Each release holds div_rst for two falling edges, and the analog side lets the divider go on
    // the next DTC edge after it falls. Tracking releases it only once, 64 cycles after the
    // hand-over, because a release moves the edge by whole oscillator periods and cannot follow a
    // drift of the divider's own delay.
    logic       release_request;
    logic [1:0] release_count_next;

    assign release_request    = (state == Preset && timer == 13'(PresetCycles - 1))
                                || (state == Track && timer == 13'(TrackRelease));
    assign release_count_next = release_request ? 2'(ReleaseCycles)
                                : release_count != 2'd0 ? release_count - 2'd1 : 2'd0;

    // registers and outputs
    // After a release the PFD still holds the up state that the reference edges set while the
    // divider was held. A first divider edge just ahead of a reference edge clears it and leaves
    // the PFD paired one reference period apart, so the pump waits while two flags are read at
    // +-0.75 T, and a late one on both reads releases the divider again (three times at most).
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= Idle;
            timer           <= '0;
            band            <= 5'd16;
            base            <= '0;
            bit_index       <= 3'd4;
            final_second    <= 1'b0;
            count_start     <= '0;
            count_first     <= '0;
            side_late       <= 1'b0;
            side_count      <= '0;
            retries         <= '0;
            pair_tries      <= '0;
            pair_late       <= 1'b0;
            search_repeated <= 1'b0;
            slip_seen       <= 1'b0;
            release_count   <= '0;
            quiet           <= '0;
            wsel            <= 1'b0;
            div_rst         <= 1'b1;
            cp_en           <= 1'b0;
            cp_preset       <= 1'b0;
            vt_mode         <= 1'b0;
            gm_en           <= 1'b0;
            lock            <= 1'b0;
        end else begin
            state           <= state_next;
            timer           <= timer_next;
            band            <= band_next;
            base            <= base_next;
            bit_index       <= bit_index_next;
            final_second    <= final_second_next;
            count_start     <= count_start_next;
            count_first     <= count_first_next;
            side_late       <= side_late_next;
            side_count      <= side_count_next;
            retries         <= retries_next;
            pair_tries      <= pair_tries_next;
            pair_late       <= pair_late_next;
            search_repeated <= search_repeated_next;
            slip_seen       <= slip_seen_next;
            release_count   <= release_count_next;
            quiet           <= release_request ? 4'd0 : quiet == 4'hf ? quiet : quiet + 4'd1;
            wsel            <= armed ? !wsel : state == Fll && timer < 13'(PairCheck);

            div_rst   <= state_next == Idle || state_next == BiasWait || state_next == Preset
                         || state_next == FllRelease || release_count_next != 2'd0;
            cp_preset <= state_next == BiasWait || state_next == Preset || state_next == Search
                         || state_next == Final;
            cp_en     <= state_next == Fll && timer_next >= 13'(PumpDelay);
            vt_mode   <= state_next == Track;
            gm_en     <= state_next == Track;
            lock      <= state_next == Track;
        end
    end

    assign offset_run  = state == Track && timer > 13'(TrackRelease);
    assign offset_fast = timer <= 13'(TrackRelease + OffsetFastCycles);
    assign cal_run     = state == Track && timer > 13'(TrackRelease + OffsetFastCycles);

endmodule
