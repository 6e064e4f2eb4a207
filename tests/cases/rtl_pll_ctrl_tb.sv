// pll_ctrl around a behavioural plant: banded oscillator, divider edge phase, window flags, vtmon and slicer
`timescale 1ns / 1ps

module rtl_pll_ctrl_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        div_clk = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic        sign = 1'b0;
    logic        vt_low = 1'b0;
    logic        vt_high = 1'b0;
    logic        bias_en;
    logic [4:0]  band;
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

    pll_ctrl dut (.*);

    always #3.2 clk = ~clk;

    // plant settings
    real    channel_mhz, band_zero_mhz, band_step_mhz;
    real    phase, delay, kick, drift, jump, vtune, fll_vtune, offset, landing;
    integer cycles, jump_cycle, fll_flags, seed, cycle, words, drift_start, drift_cycles;
    string  path;
    integer operations;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "rtl_pll_ctrl_tb: +cycles missing");
        if (!$value$plusargs("channel=%f", channel_mhz)) channel_mhz = 4800.0;
        if (!$value$plusargs("band_zero=%f", band_zero_mhz)) band_zero_mhz = 5300.0;
        if (!$value$plusargs("band_step=%f", band_step_mhz)) band_step_mhz = 31.25;
        if (!$value$plusargs("drift=%f", drift)) drift = 0.0;
        if (!$value$plusargs("drift_start=%d", drift_start)) drift_start = 0;
        if (!$value$plusargs("drift_cycles=%d", drift_cycles)) drift_cycles = 1 << 30;
        if (!$value$plusargs("jump=%f", jump)) jump = 0.0;
        if (!$value$plusargs("jump_cycle=%d", jump_cycle)) jump_cycle = -1;
        if (!$value$plusargs("fll_flags=%d", fll_flags)) fll_flags = 0;
        if (!$value$plusargs("fll_vtune=%f", fll_vtune)) fll_vtune = 0.6;
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        if (!$value$plusargs("landing=%f", landing)) landing = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("words=%d", words)) words = 0;
        if (!$value$plusargs("apb=%s", path)) path = "";
    end

    // divider output at the channel ratio of the current band, preset vtune
    real div_period;
    always begin
        div_period = 6.4 * channel_mhz / (band_zero_mhz - band_step_mhz * band);
        if (div_rst !== 1'b0) begin
            div_clk = 1'b0;
            #0.5;
        end else begin
            #(div_period / 2) div_clk = 1'b1;
            #(div_period / 2) div_clk = 1'b0;
        end
    end

    // flags, vtmon and slicer for each reference edge
    // In the FLL fll_flags picks the pattern: 0 clean, 1 late, 2 early, 3 alternating, 4 random.
    // In tracking the divider edge (in oscillator periods) lies at its delay, which starts at
    // landing and drifts for drift_cycles from drift_start, plus a kick. The FLL leaves the edge
    // aligned, a jump adds to the kick, and a release clears it. A modulus step set at a falling
    // edge shortens or lengthens the count that starts at the next reference edge, so it moves the
    // edge of the reference edge after that.
    real window, probability;
    real step_latest, step_aged;
    logic div_rst_before = 1'b1;
    logic gm_en_before = 1'b0;
    initial begin
        delay = 0.0;
        kick = 0.0;
        step_latest = 0.0;
        step_aged = 0.0;
    end
    always @(negedge clk) #0.05 step_latest = $signed(dut.mod_step);
    always @(posedge clk) begin
        window = wsel ? 0.75 : 0.4;
        if (!gm_en) delay = landing;
        if (gm_en && !gm_en_before) kick = -delay;
        gm_en_before = gm_en;
        kick = kick + step_aged;
        step_aged = step_latest;
        if (div_rst_before && !div_rst) kick = 0.0;
        div_rst_before = div_rst;
        if (cycle == jump_cycle) kick = kick + jump;
        if (gm_en && cycle >= drift_start && cycle < drift_start + drift_cycles) delay = delay + drift;
        phase = delay + kick;
        vtune = gm_en ? 0.6 : cp_en ? fll_vtune : 0.6;
        vt_low <= vt_mode ? vtune < 0.25 : vtune < 0.45;
        vt_high <= vt_mode ? vtune > 0.95 : vtune > 0.75;
        if (dut.state == 4'd6) begin
            case (fll_flags)
                1: {early, late} <= 2'b01;
                2: {early, late} <= 2'b10;
                3: {early, late} <= cycle[0] ? 2'b10 : 2'b01;
                4: {early, late} <= 2'($urandom(seed) % 3);
                default: {early, late} <= 2'b00;
            endcase
        end else if (gm_en) begin
            early <= phase < -window;
            late  <= phase > window;
        end else begin
            {early, late} <= 2'b00;
        end
        probability = 0.5 + 0.05 * (offset - $signed(slicer_trim));
        sign <= ($urandom(seed) % 10000) < probability * 10000;
    end

    // APB accesses from a file: cycle, 1 write or 0 read, address, data
    task automatic apb(input logic write, input logic [5:0] address, input logic [15:0] data);
        @(posedge clk);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge clk);
        penable = 1'b1;
        @(negedge clk);
        #0.1 if (!write) $display("read %0d %0d %0d %0d", cycle, address, prdata, pslverr);
        else $display("write %0d %0d %0d %0d", cycle, address, data, pslverr);
        @(posedge clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    integer at, write_in, address_in, data_in, fields;
    initial begin
        #0;
        if (path != "") begin
            operations = $fopen(path, "r");
            if (operations == 0) $fatal(1, "rtl_pll_ctrl_tb: cannot open %s", path);
            while (!$feof(operations)) begin
                fields = $fscanf(operations, "%d %d %d %d\n", at, write_in, address_in, data_in);
                if (fields != 4) $fatal(1, "rtl_pll_ctrl_tb: an APB line has %0d fields", fields);
                wait (cycle >= at);
                apb(write_in[0], address_in[5:0], data_in[15:0]);
            end
        end
    end

    // outputs may change only on a falling clock edge
    logic [54:0] outputs;
    realtime     falling_at = 0.0;
    integer      off_edge = 0;
    assign outputs = {prdata, pready, pslverr, bias_en, band, code, mod, div_rst, cp_en, cp_preset, wsel,
                      vt_mode, gm_en, gm_trim, slicer_trim, lock};
    always @(negedge clk) falling_at = $realtime;
    always @(outputs) if ($realtime != falling_at && rst_n) off_edge = off_edge + 1;
    integer      mod_outside = 0;
    always @(negedge clk) #0.05 begin
        if (!div_rst && (mod < 6'd29 || mod > 6'd32)) mod_outside = mod_outside + 1;
    end

    // trace, one line whenever an output other than the code, modulus and trim changes
    logic [20:0] watched, watched_before;
    assign watched = {bias_en, band, div_rst, cp_en, cp_preset, vt_mode, gm_en, lock, gm_trim, dut.state,
                      dut.retries, 1'b0};
    initial begin
        cycle = 0;
        watched_before = 'x;
        #20 rst_n = 1'b1;
        while (cycle < cycles) begin
            @(negedge clk);
            #0.1 cycle = cycle + 1;
            if (watched !== watched_before)
                $display("at %0d state %0d band %0d div_rst %0d cp_en %0d cp_preset %0d vt_mode %0d gm_en %0d lock %0d gm_trim %0d retries %0d",
                         cycle, dut.state, band, div_rst, cp_en, cp_preset, vt_mode, gm_en, lock, gm_trim,
                         dut.retries);
            watched_before = watched;
            if ($signed(dut.mod_step) != 0) $display("step %0d %0d", cycle, $signed(dut.mod_step));
            if (cycle <= words)
                $display("word %0d phase %0d code %0d mod %0d gain %0d", cycle, dut.phase, code, mod, dut.gain);
        end
        $display("end %0d trim %0d gain %0d code %0d mod %0d flags %0d off_edge %0d mod_outside %0d cal %0d",
                 cycle, $signed(slicer_trim), dut.gain, code, mod, dut.registers.flags, off_edge, mod_outside,
                 dut.calibration.enable);
        $finish;
    end

endmodule
