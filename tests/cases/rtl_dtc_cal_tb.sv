// dtc_cal driven from a vector file, one line a reference edge, outputs printed after each falling edge
`timescale 1ns / 1ps

module rtl_dtc_cal_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        load = 1'b0;
    logic [11:0] load_gain = '0;
    logic [11:0] gain_min;
    logic [11:0] gain_max;
    logic [24:0] residue_now = '0;
    logic [24:0] residue_before = '0;
    logic        sign = 1'b0;
    logic [11:0] gain;
    logic [4:0]  shift;
    logic        failed;

    dtc_cal calibration (.*);

    always #3.2 clk = ~clk;

    // The residues of a line go in two edges ahead of its sign, enable and load, as pll_ctrl
    // presents them.
    localparam int Lines = 20000;
    localparam int Lead = 2;

    integer vectors;
    integer fields;
    integer line_count;
    string  path;
    integer load_in, gain_in, enable_in, now_in, before_in, sign_in;
    integer load_at [Lines];
    integer gain_at [Lines];
    integer enable_at [Lines];
    integer now_at [Lines + Lead];
    integer before_at [Lines + Lead];
    integer sign_at [Lines];

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "rtl_dtc_cal_tb: +vectors missing");
        if (!$value$plusargs("gain_min=%d", gain_min)) $fatal(1, "rtl_dtc_cal_tb: +gain_min missing");
        if (!$value$plusargs("gain_max=%d", gain_max)) $fatal(1, "rtl_dtc_cal_tb: +gain_max missing");
        vectors = $fopen(path, "r");
        if (vectors == 0) $fatal(1, "rtl_dtc_cal_tb: cannot open %s", path);
        line_count = 0;
        while (!$feof(vectors)) begin
            fields = $fscanf(vectors, "%d %d %d %d %d %d\n", load_in, gain_in, enable_in, now_in, before_in,
                             sign_in);
            if (fields != 6) $fatal(1, "rtl_dtc_cal_tb: line %0d has %0d fields", line_count + 1, fields);
            if (line_count == Lines) $fatal(1, "rtl_dtc_cal_tb: more than %0d lines", Lines);
            load_at[line_count] = load_in;
            gain_at[line_count] = gain_in;
            enable_at[line_count] = enable_in;
            now_at[line_count] = now_in;
            before_at[line_count] = before_in;
            sign_at[line_count] = sign_in;
            line_count = line_count + 1;
        end
        for (int k = 0; k < Lead; k++) begin
            now_at[line_count + k] = 0;
            before_at[line_count + k] = 0;
        end

        #10 rst_n = 1'b1;
        @(posedge clk);
        $display("reset %0d %0d %0d", gain, shift, failed);

        // edges that fill the pipeline
        for (int k = 0; k < Lead; k++) begin
            residue_now = now_at[k][24:0];
            residue_before = before_at[k][24:0];
            @(negedge clk);
            @(posedge clk);
        end

        for (int k = 0; k < line_count; k++) begin
            load = load_at[k][0];
            load_gain = gain_at[k][11:0];
            enable = enable_at[k][0];
            sign = sign_at[k][0];
            residue_now = now_at[k + Lead][24:0];
            residue_before = before_at[k + Lead][24:0];
            @(negedge clk);
            #0.1 $display("edge %0d %0d %0d", gain, shift, failed);
            @(posedge clk);
        end
        $display("done %0d", line_count);
        $finish;
    end

endmodule
