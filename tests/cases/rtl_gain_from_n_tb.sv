// gain_from_n driven from a vector file of g0, n_int and frac, one channel a line
`timescale 1ns / 1ps

module rtl_gain_from_n_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [11:0] g0 = 12'd3192;
    logic [5:0]  n_int = 6'd30;
    logic [23:0] frac = 24'd12079596;
    logic [11:0] gain;
    logic        done;

    gain_from_n calculation (.*);

    always #3.2 clk = ~clk;

    integer vectors;
    integer fields;
    integer edges;
    string  path;
    integer g0_in, n_in, frac_in;

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "rtl_gain_from_n_tb: +vectors missing");
        vectors = $fopen(path, "r");
        if (vectors == 0) $fatal(1, "rtl_gain_from_n_tb: cannot open %s", path);
        #10 rst_n = 1'b1;
        $display("reset %0d", gain);
        while (!$feof(vectors)) begin
            fields = $fscanf(vectors, "%d %d %d\n", g0_in, n_in, frac_in);
            if (fields != 3) $fatal(1, "rtl_gain_from_n_tb: a line has %0d fields", fields);
            @(posedge clk);
            g0 = g0_in[11:0];
            n_int = n_in[5:0];
            frac = frac_in[23:0];
            start = 1'b1;
            @(posedge clk);
            start = 1'b0;
            edges = 0;
            while (!done && edges < 100) begin
                @(negedge clk);
                #0.1 edges = edges + 1;
            end
            $display("gain %0d after %0d", gain, edges);
        end
        $finish;
    end

endmodule
