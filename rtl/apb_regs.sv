// APB register block of the synthesizer control
//
// Every register is 16 bits at its own word address. The channel takes effect when its upper
// fraction register is written, so the integer and lower fraction writes before it are staged and
// the three fields change together. Flags are sticky and cleared by writing ones. Read data and
// pslverr are registered on every selected edge, so they stand from the setup phase on.
`timescale 1ns / 1ps

module apb_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        bias_enable,
    output logic        frac_enable,
    output logic        cal_enable,
    output logic        offset_enable,
    output logic        restart,
    output logic [5:0]  n_int,
    output logic [23:0] frac,
    output logic        channel_write,
    output logic [11:0] g0,
    output logic        g0_write,
    output logic [11:0] gain_min,
    output logic [11:0] gain_max,
    output logic [63:0] gm_table,
    output logic [11:0] blanking,
    output logic [11:0] timeout,

    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic [1:0]  retries,
    input  logic [4:0]  band,
    input  logic [11:0] gain,
    input  logic [4:0]  shift,
    input  logic        cal_failed,
    input  logic        cal_running,
    input  logic [5:0]  slicer_trim,
    input  logic        search_repeated,
    input  logic        slip_seen,
    input  logic        code_saturated,
    input  logic        trim_railed
);

    // addresses
    localparam logic [5:0] AddrControl = 6'h00;
    localparam logic [5:0] AddrChannelInt = 6'h01;
    localparam logic [5:0] AddrFracLow = 6'h02;
    localparam logic [5:0] AddrFracHigh = 6'h03;
    localparam logic [5:0] AddrStatus = 6'h04;
    localparam logic [5:0] AddrFlags = 6'h05;
    localparam logic [5:0] AddrBand = 6'h06;
    localparam logic [5:0] AddrGain = 6'h07;
    localparam logic [5:0] AddrG0 = 6'h08;
    localparam logic [5:0] AddrGainMin = 6'h09;
    localparam logic [5:0] AddrGainMax = 6'h0a;
    localparam logic [5:0] AddrCalStatus = 6'h0b;
    localparam logic [5:0] AddrGmTrim0 = 6'h0c;
    localparam logic [5:0] AddrGmTrim3 = 6'h0f;
    localparam logic [5:0] AddrBlanking = 6'h10;
    localparam logic [5:0] AddrTimeout = 6'h11;
    localparam logic [5:0] AddrSlicerTrim = 6'h12;

    logic mapped;
    logic access;
    logic write;

    assign mapped  = paddr <= AddrSlicerTrim;
    assign access  = psel && penable;
    assign write   = access && pwrite && mapped;
    assign pready  = 1'b1;

    // staged channel fields
    logic [5:0]  staged_int;
    logic [15:0] staged_low;

    // flags
    logic [3:0] flags;
    logic [3:0] flag_set;

    assign flag_set = {trim_railed, code_saturated, slip_seen, search_repeated};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_enable   <= 1'b1;
            frac_enable   <= 1'b1;
            cal_enable    <= 1'b1;
            offset_enable <= 1'b1;
            restart       <= 1'b0;
            staged_int    <= 6'd30;
            staged_low    <= 16'h51ec;
            n_int         <= 6'd30;
            frac          <= 24'hb851ec;
            channel_write <= 1'b0;
            g0            <= 12'd3304;
            g0_write      <= 1'b0;
            gain_min      <= 12'd2400;
            gain_max      <= 12'd4000;
            gm_table      <= {32{2'b01}};
            blanking      <= 12'd266;
            // FLL time-out: 5 cycles of pump delay, 383 for the FLL to settle and the 512-cycle lock
            // count. A retry after vtmon starts from a vtune rail, and the FLL then settled in up to
            // 279 cycles at slow and 125 C, 298 with the divider two periods later (model, cold start
            // of the model bench on the plant of commit 3985ff0). 703 cycles cut those attempts off,
            // and the next band's lock then sat at the accept window's edge.
            timeout       <= 12'd900;
            flags         <= '0;
        end else begin
            restart       <= write && paddr == AddrControl && pwdata[4];
            channel_write <= write && paddr == AddrFracHigh;
            g0_write      <= write && paddr == AddrG0;
            flags         <= flags | flag_set;
            if (write) begin
                case (paddr)
                    AddrControl: begin
                        bias_enable   <= pwdata[0];
                        frac_enable   <= pwdata[1];
                        cal_enable    <= pwdata[2];
                        offset_enable <= pwdata[3];
                    end
                    AddrChannelInt: staged_int <= pwdata[5:0];
                    AddrFracLow:    staged_low <= pwdata;
                    AddrFracHigh: begin
                        n_int <= staged_int;
                        frac  <= {pwdata[7:0], staged_low};
                    end
                    AddrFlags:      flags <= (flags & ~pwdata[3:0]) | flag_set;
                    AddrG0:         g0 <= pwdata[11:0];
                    AddrGainMin:    gain_min <= pwdata[11:0];
                    AddrGainMax:    gain_max <= pwdata[11:0];
                    AddrBlanking:   blanking <= pwdata[11:0];
                    AddrTimeout:    timeout <= pwdata[11:0];
                    default: begin
                        if (paddr >= AddrGmTrim0 && paddr <= AddrGmTrim3)
                            gm_table[16*(paddr-AddrGmTrim0) +: 16] <= pwdata;
                    end
                endcase
            end
        end
    end

    // read data
    logic [15:0] words [0:18];

    assign words[0]  = {12'd0, offset_enable, cal_enable, frac_enable, bias_enable};
    assign words[1]  = {10'd0, n_int};
    assign words[2]  = frac[15:0];
    assign words[3]  = {8'd0, frac[23:16]};
    assign words[4]  = {9'd0, retries, lock, state};
    assign words[5]  = {12'd0, flags};
    assign words[6]  = {11'd0, band};
    assign words[7]  = {4'd0, gain};
    assign words[8]  = {4'd0, g0};
    assign words[9]  = {4'd0, gain_min};
    assign words[10] = {4'd0, gain_max};
    assign words[11] = {9'd0, shift, cal_running, cal_failed};
    assign words[12] = gm_table[15:0];
    assign words[13] = gm_table[31:16];
    assign words[14] = gm_table[47:32];
    assign words[15] = gm_table[63:48];
    assign words[16] = {4'd0, blanking};
    assign words[17] = {4'd0, timeout};
    assign words[18] = {10'd0, slicer_trim};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata  <= '0;
            pslverr <= 1'b0;
        end else begin
            prdata  <= psel && mapped ? words[paddr[4:0]] : 16'd0;
            pslverr <= psel && !mapped;
        end
    end

endmodule
