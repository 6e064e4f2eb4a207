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

    integer vectors;
    integer fields;
    integer line_number;
    string  path;
    integer load_in, gain_in, enable_in, now_in, before_in, sign_in;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "rtl_dtc_cal_tb: +vectors missing");
        if (!$value$plusargs("gain_min=%d", gain_min)) $fatal(1, "rtl_dtc_cal_tb: +gain_min missing");
        if (!$value$plusargs("gain_max=%d", gain_max)) $fatal(1, "rtl_dtc_cal_tb: +gain_max missing");
        vectors = $fopen(path, "r");
        if (vectors == 0) $fatal(1, "rtl_dtc_cal_tb: cannot open %s", path);
        #10 rst_n = 1'b1;
        @(posedge clk);
        $display("reset %0d %0d %0d", gain, shift, failed);
        line_number = 0;
        while (!$feof(vectors)) begin
            fields = $fscanf(vectors, "%d %d %d %d %d %d\n", load_in, gain_in, enable_in, now_in, before_in,
                             sign_in);
            if (fields != 6) $fatal(1, "rtl_dtc_cal_tb: line %0d has %0d fields", line_number + 1, fields);
            line_number = line_number + 1;
            load = load_in[0];
            load_gain = gain_in[11:0];
            enable = enable_in[0];
            residue_now = now_in[24:0];
            residue_before = before_in[24:0];
            sign = sign_in[0];
            @(negedge clk);
            #0.1 $display("edge %0d %0d %0d", gain, shift, failed);
            @(posedge clk);
        end
        $display("done %0d", line_number);
        $finish;
    end

endmodule
