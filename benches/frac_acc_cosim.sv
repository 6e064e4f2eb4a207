// Fractional accumulator with its channel set from the ngspice deck, for d_cosim
`timescale 1ns / 1ps

module frac_acc_cosim (
    input  logic [1:0]  control,
    output logic [16:0] result
);

    logic [5:0]  n_int;
    logic [23:0] frac;
    logic [11:0] gain;
    logic        en;
    logic [9:0]  code;
    logic [5:0]  mod;
    logic        sat;

    // channel from the plusargs of sim_args
    // A plusarg that is missing stops the run, so a deck can never run on a default channel.
    initial begin
        if (!$value$plusargs("n_int=%d", n_int)) $fatal(1, "frac_acc_cosim: +n_int missing");
        if (!$value$plusargs("frac=%d", frac)) $fatal(1, "frac_acc_cosim: +frac missing");
        if (!$value$plusargs("gain=%d", gain)) $fatal(1, "frac_acc_cosim: +gain missing");
        if (!$value$plusargs("en=%d", en)) $fatal(1, "frac_acc_cosim: +en missing");
    end

    frac_acc accumulator (
        .clk   (control[1]),
        .rst_n (control[0]),
        .n_int (n_int),
        .frac  (frac),
        .gain  (gain),
        .en    (en),
        .code  (code),
        .mod   (mod),
        .sat   (sat)
    );

    assign result = {sat, mod, code};

endmodule
