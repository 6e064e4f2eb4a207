// Testbench printing the accumulator outputs once per reference cycle
`timescale 1ns / 1ps

module frac_acc_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  n_int;
    logic [23:0] frac;
    logic [11:0] gain;
    logic        en;
    logic [9:0]  code;
    logic [5:0]  mod;
    logic        sat;
    integer      edges;

    frac_acc dut (.*);

    always #3.2 clk = ~clk;

    initial begin
        if (!$value$plusargs("n_int=%d", n_int)) $fatal(1, "+n_int missing");
        if (!$value$plusargs("frac=%d", frac)) $fatal(1, "+frac missing");
        if (!$value$plusargs("gain=%d", gain)) $fatal(1, "+gain missing");
        if (!$value$plusargs("en=%d", en)) $fatal(1, "+en missing");
        if (!$value$plusargs("edges=%d", edges)) $fatal(1, "+edges missing");

        // outputs during reset, before any clock edge
        // Reset falls after time zero, because a flop does not see a reset that is low from the start.
        #0.1 rst_n = 1'b0;
        #0.4;
        $display("reset %0d %0d %0d %0d", (^{code, mod, sat}) === 1'bx, mod, code, sat);
        #0.5 rst_n = 1'b1;

        // one line per rising edge, edge 0 first
        // Each line is read halfway through the high phase, so an update on the wrong edge shows.
        for (int k = 0; k < edges; k++) begin
            @(posedge clk);
            #1.6;
            $display("edge %0d %0d %0d %0d %0d", k, (^{code, mod, sat}) === 1'bx, mod, code, sat);
        end
        $finish;
    end

endmodule
