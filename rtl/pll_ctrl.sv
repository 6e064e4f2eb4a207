// Control logic of the sub-sampling synthesizer, on the falling edge of the buffered reference
//
// The sequencer takes the loop from reset through the band search and the FLL to tracking, the
// fractional accumulator sets the DTC code and the divider modulus for every edge, and once
// tracking has settled the offset loop and dtc_cal trim the slicer and the DTC gain. Registers are
// reached over APB in the same clock domain. Every output is a register, and the flags from the
// analog side are registered before any use.
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        div_clk,
    input  logic        early,
    input  logic        late,
    input  logic        sign,
    input  logic        vt_low,
    input  logic        vt_high,
    output logic        bias_en,
    output logic [4:0]  band,
    output logic [9:0]  code,
    output logic [5:0]  mod,
    output logic        div_rst,
    output logic        cp_en,
    output logic        cp_preset,
    output logic        wsel,
    output logic        vt_mode,
    output logic        gm_en,
    output logic [1:0]  gm_trim,
    output logic [5:0]  slicer_trim,
    output logic        lock
);

    // reset and asynchronous inputs
    logic rst_sync_n;
    logic vt_low_sync;
    logic vt_high_sync;

    reset_sync reset_synchroniser (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    sync_bits #(.Width(2)) vtmon_synchroniser (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .async_in ({vt_high, vt_low}),
        .sync_out ({vt_high_sync, vt_low_sync})
    );

    // flags of the PFD and the slicer
    // The blocks latch them soon after the reference edge, and a register here takes the block's
    // delay off every path that uses them.
    logic early_seen;
    logic late_seen;
    logic sign_seen;

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            early_seen <= 1'b0;
            late_seen  <= 1'b0;
            sign_seen  <= 1'b0;
        end else begin
            early_seen <= early;
            late_seen  <= late;
            sign_seen  <= sign;
        end
    end

    // registers
    logic        frac_enable;
    logic        cal_enable;
    logic        offset_enable;
    logic        restart_write;
    logic [5:0]  n_int;
    logic [23:0] frac;
    logic        channel_write;
    logic [11:0] g0;
    logic        g0_write;
    logic [11:0] gain_min;
    logic [11:0] gain_max;
    logic [63:0] gm_table;
    logic [11:0] blanking;
    logic [11:0] timeout;
    logic [3:0]  state;
    logic [1:0]  retries;
    logic [11:0] gain;
    logic [4:0]  shift;
    logic        cal_failed;
    logic        cal_run;
    logic        search_repeated;
    logic        slip_seen;
    logic        code_saturated;
    logic        trim_railed;
    logic        offset_run;
    logic        offset_fast;
    logic        step_request;
    logic        step_down;
    logic        step_taken;

    apb_regs registers (
        .clk             (clk),
        .rst_n           (rst_sync_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .bias_enable     (bias_en),
        .frac_enable     (frac_enable),
        .cal_enable      (cal_enable),
        .offset_enable   (offset_enable),
        .restart         (restart_write),
        .n_int           (n_int),
        .frac            (frac),
        .channel_write   (channel_write),
        .g0              (g0),
        .g0_write        (g0_write),
        .gain_min        (gain_min),
        .gain_max        (gain_max),
        .gm_table        (gm_table),
        .blanking        (blanking),
        .timeout         (timeout),
        .state           (state),
        .lock            (lock),
        .retries         (retries),
        .band            (band),
        .gain            (gain),
        .shift           (shift),
        .cal_failed      (cal_failed),
        .cal_running     (cal_run && cal_enable && !cal_failed && !trim_railed),
        .slicer_trim     (slicer_trim),
        .search_repeated (search_repeated),
        .slip_seen       (slip_seen),
        .code_saturated  (code_saturated),
        .trim_railed     (trim_railed && offset_run)
    );

    // divider edge count
    logic [9:0] div_count;

    div_counter divider_count (
        .clk     (clk),
        .rst_n   (rst_sync_n),
        .div_clk (div_clk),
        .count   (div_count)
    );

    // sequencer

    sequencer control (
        .clk             (clk),
        .rst_n           (rst_sync_n),
        .bias_enable     (bias_en),
        .restart         (channel_write || restart_write),
        .blanking        (blanking),
        .timeout         (timeout),
        .div_count       (div_count),
        .early           (early_seen),
        .late            (late_seen),
        .vt_low          (vt_low_sync),
        .vt_high         (vt_high_sync),
        .step_taken      (step_taken),
        .state           (state),
        .band            (band),
        .div_rst         (div_rst),
        .cp_en           (cp_en),
        .cp_preset       (cp_preset),
        .wsel            (wsel),
        .vt_mode         (vt_mode),
        .gm_en           (gm_en),
        .lock            (lock),
        .step_request    (step_request),
        .step_down       (step_down),
        .offset_run      (offset_run),
        .offset_fast     (offset_fast),
        .cal_run         (cal_run),
        .retries         (retries),
        .search_repeated (search_repeated),
        .slip_seen       (slip_seen)
    );

    // The trim follows the band one edge later, long before the Gm is enabled on it.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) gm_trim <= 2'd1;
        else gm_trim <= gm_table[2*band +: 2];
    end

    // slicer offset
    offset_loop slicer_offset (
        .clk    (clk),
        .rst_n  (rst_sync_n),
        .enable (offset_run && offset_enable),
        .fast   (offset_fast),
        .sign   (sign_seen),
        .trim   (slicer_trim)
    );

    // A trim at either end of its range can no longer null the slicer, and dtc_cal would learn
    // from a biased sign, so it holds while the trim stays there.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) trim_railed <= 1'b0;
        else trim_railed <= slicer_trim == 6'b011111 || slicer_trim == 6'b100000;
    end

    // DTC gain from the channel word
    // A write of the channel or of G0 reloads dtc_cal once the serial calculation is done, about
    // 30 edges later and long before the new band search ends.
    logic [11:0] channel_gain;
    logic        reload;

    gain_from_n channel_scaling (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .start (channel_write || g0_write),
        .g0    (g0),
        .n_int (n_int),
        .frac  (frac),
        .gain  (channel_gain),
        .done  (reload)
    );

    // fractional accumulator and calibration
    logic [23:0]       phase;
    logic [24:0]       residue_now;
    logic [24:0]       residue_before;
    logic signed [1:0] mod_step;
    logic              sat;

    code_path accumulator (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .n_int          (n_int),
        .frac           (frac),
        .gain           (gain),
        .en             (frac_enable),
        .step_enable    (lock),
        .step_request   (step_request),
        .step_down      (step_down),
        .step_taken     (step_taken),
        .code           (code),
        .mod            (mod),
        .mod_step       (mod_step),
        .sat            (sat),
        .phase          (phase),
        .residue_now    (residue_now),
        .residue_before (residue_before)
    );

    assign code_saturated = sat && lock;

    dtc_cal calibration (
        .clk            (clk),
        .rst_n          (rst_sync_n),
        .enable         (cal_run && cal_enable && !trim_railed),
        .load           (reload),
        .load_gain      (channel_gain),
        .gain_min       (gain_min),
        .gain_max       (gain_max),
        .residue_now    (residue_now),
        .residue_before (residue_before),
        .sign           (sign_seen),
        .gain           (gain),
        .shift          (shift),
        .failed         (cal_failed)
    );

endmodule
