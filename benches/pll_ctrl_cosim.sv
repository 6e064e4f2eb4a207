// pll_ctrl in a loop deck, started in tracking, for d_cosim
`timescale 1ns / 1ps

module pll_ctrl_cosim (
    input  logic [6:0]  control,
    output logic [29:0] drive,
    output logic [11:0] status
);

    logic        clk;
    logic        div_clk;
    logic        early;
    logic        late;
    logic        sign;
    logic        vt_low;
    logic        vt_high;

    assign {clk, div_clk, early, late, sign, vt_low, vt_high} = control;

    // channel and start, from the plusargs of sim_args
    logic [5:0]  n_int;
    logic [23:0] frac;
    logic [11:0] gain;
    logic [4:0]  band;
    longint      gm_on_ps;
    logic [35:0] invert;

    // controller
    logic        reset_n;
    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        bias_en;
    logic [4:0]  band_out;
    logic [9:0]  code;
    logic [5:0]  mod;
    logic        div_rst;
    logic        cp_en;
    logic        cp_preset;
    logic        wsel;
    logic        vt_mode;
    logic        gm_en;
    logic [1:0]  gm_trim;
    logic [5:0]  slicer_trim;
    logic        lock;

    // The APB port reads the flags register on every cycle, which has no side effect.
    pll_ctrl dut (
        .clk         (clk),
        .rst_n       (reset_n),
        .psel        (1'b1),
        .penable     (1'b1),
        .pwrite      (1'b0),
        .paddr       (6'h05),
        .pwdata      (16'd0),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .div_clk     (div_clk),
        .early       (early),
        .late        (late),
        .sign        (sign),
        .vt_low      (vt_low),
        .vt_high     (vt_high),
        .bias_en     (bias_en),
        .band        (band_out),
        .code        (code),
        .mod         (mod),
        .div_rst     (div_rst),
        .cp_en       (cp_en),
        .cp_preset   (cp_preset),
        .wsel        (wsel),
        .vt_mode     (vt_mode),
        .gm_en       (gm_en),
        .gm_trim     (gm_trim),
        .slicer_trim (slicer_trim),
        .lock        (lock)
    );

    // start in tracking
    // The reset at time 0 clears every register, and 1 ps later the state of a long lock is
    // written over it: the sequencer in tracking with its timer run out, so that the offset loop
    // and dtc_cal are in their slow phases and the release after the hand-over lies in the past,
    // and the code path's pipeline where a run that gave residue one to the first edge leaves it. The
    // lock detector keeps its reset state, and its quiet count starts at zero, so that it takes
    // its first zone from the deck's own divider 13 edges in. The gain and the slicer integrator
    // start half a step from their next change, so that a few updates do not move them. No clock
    // edge comes before the deck's first reference edge at 2 ns, so nothing overwrites these
    // values before then.
    localparam logic [24:0] ResidueOne = 25'd1 << 24;

    logic        started = 1'b0;
    logic [25:0] twice;
    logic [25:0] thrice;
    logic [24:0] residue_0;
    logic [24:0] residue_1;
    logic [24:0] residue_2;
    logic [24:0] residue_3;
    logic [36:0] product_1;
    logic [10:0] code_0;

    assign twice     = 26'(frac) << 1;
    assign thrice    = twice + 26'(frac);
    assign residue_0 = ResidueOne;
    assign residue_1 = ResidueOne - {1'b0, frac};
    assign residue_2 = ResidueOne - {1'b0, twice[23:0]};
    assign residue_3 = ResidueOne - {1'b0, thrice[23:0]};
    assign product_1 = 37'(residue_1) * 37'(gain);
    assign code_0    = 11'(({gain, 24'd0} + (37'd1 << 25)) >> 26);

    // A plusarg that is missing stops the run, so a deck can never run on a default channel.
    initial begin
        if (!$value$plusargs("n_int=%d", n_int)) $fatal(1, "pll_ctrl_cosim: +n_int missing");
        if (!$value$plusargs("frac=%d", frac)) $fatal(1, "pll_ctrl_cosim: +frac missing");
        if (!$value$plusargs("gain=%d", gain)) $fatal(1, "pll_ctrl_cosim: +gain missing");
        if (!$value$plusargs("band=%d", band)) $fatal(1, "pll_ctrl_cosim: +band missing");
        if (!$value$plusargs("gm_on_ps=%d", gm_on_ps)) $fatal(1, "pll_ctrl_cosim: +gm_on_ps missing");
        if (!$value$plusargs("invert=%d", invert)) $fatal(1, "pll_ctrl_cosim: +invert missing");
        reset_n = 1'b0;
        #1ps;
        dut.reset_synchroniser.stage = 1'b1;
        dut.reset_synchroniser.rst_sync_n = 1'b1;

        // sequencer and its registered outputs
        dut.control.state = dut.control.Track;
        dut.control.timer = 13'h1fff;
        dut.control.band = band;
        dut.control.quiet = 4'd0;
        dut.control.div_rst = 1'b0;
        dut.control.cp_en = 1'b0;
        dut.control.cp_preset = 1'b0;
        dut.control.vt_mode = 1'b1;
        dut.control.gm_en = 1'b1;
        dut.control.lock = 1'b1;

        // channel, gain and slicer trim
        dut.registers.staged_int = n_int;
        dut.registers.staged_low = frac[15:0];
        dut.registers.n_int = n_int;
        dut.registers.frac = frac;
        dut.calibration.gacc = {gain, 1'b1, 9'd0};
        dut.calibration.shift = 5'(dut.calibration.ShiftSlow);
        // The clamp limits that dtc_cal moves by each magnitude are registers, which reset at 0, and
        // in the product they fill long before dtc_cal is enabled.
        dut.calibration.low_up = dut.calibration.low;
        dut.calibration.low_down = dut.calibration.low;
        dut.calibration.high_up = dut.calibration.high;
        dut.calibration.high_down = dut.calibration.high;
        dut.slicer_offset.integrator = 13'sd64;

        // code path three edges ahead of the code
        // Edge k gets the residue 1 - kF, the code's accumulator runs three edges ahead of it, and
        // the modulus of each edge carries the carry of the next edge's addition.
        dut.accumulator.acc_lead = thrice[23:0];
        dut.accumulator.carry_lead = thrice[24] ^ twice[24];
        dut.accumulator.carry_next_edge = twice[24];
        dut.accumulator.residue_lead = residue_3;
        dut.accumulator.residue_delayed = residue_2;
        dut.accumulator.residue_now = residue_1;
        dut.accumulator.residue_before = residue_0;
        dut.accumulator.acc_delayed[0] = twice[23:0];
        dut.accumulator.acc_delayed[1] = frac;
        dut.accumulator.phase = '0;
        dut.accumulator.gain_held = gain;
        dut.accumulator.product = 37'(residue_2) * 37'(gain);
        dut.accumulator.product_rounded = product_1 + (37'd1 << 25);
        dut.accumulator.code = code_0[10] ? 10'd1023 : code_0[9:0];
        dut.accumulator.sat = code_0[10];
        dut.accumulator.mod = n_int;
        reset_n = 1'b1;
        started = 1'b1;
    end

    // Gm enable gated until the deck closes the loop
    // The gate opens at gm_on_ps, the deck's closing time less the output delay, which a free
    // oscillator's deck sets beyond its end.
    logic gm_gate = 1'b0;

    initial begin
        #1ps;
        if (gm_on_ps > 1) #((gm_on_ps - 1) * 1ps);
        gm_gate = 1'b1;
    end

    // modulus steps taken by the lock detector
    logic [3:0] steps = '0;

    always @(negedge clk) begin
        if (started && dut.accumulator.mod_step != 2'sd0 && steps != 4'hf) steps <= steps + 4'd1;
    end

    // outputs
    // Bits that start high leave inverted, and a kit inverter in the deck restores them, because
    // d_cosim holds every output low at the operating point and over its first delay, and they
    // stay low until the start is written. The bits leave on two ports, because a d_cosim port of
    // more than 32 bits stalled the Icarus run.
    logic [35:0] levels;

    assign levels = !started ? '0 : {bias_en, band_out, code, mod, div_rst, gm_trim, gm_en & gm_gate, cp_en, cp_preset, wsel,
                     vt_mode, slicer_trim} ^ invert;
    assign drive  = levels[35:6];
    assign status = {levels[5:0], lock, prdata[1], steps};

endmodule
