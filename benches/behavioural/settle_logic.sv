// Accumulator and behavioural divider of the settling run, in one Icarus image
`timescale 1ns / 1ps

module settle_logic (
    input  logic [2:0]  control,
    output logic [17:0] result
);

    logic [16:0] accumulator_out;
    logic [0:0]  divider_out;

    // One Icarus run serves a whole ngspice process, so the divider shares the accumulator's image.
    frac_acc_cosim accumulator (
        .control (control[2:1]),
        .result  (accumulator_out)
    );

    mmd_beh divider (
        .control ({control[0], accumulator_out[15:10]}),
        .result  (divider_out)
    );

    assign result = {accumulator_out, divider_out};

endmodule
