// pll_ctrl and the behavioural divider of the settling run, in one Icarus image
`timescale 1ns / 1ps

module settle_logic (
    input  logic [7:0]  control,
    output logic [29:0] drive,
    output logic [13:0] status
);

    logic [11:0] controller_status;
    logic [1:0]  divider_out;

    // One Icarus run serves a whole ngspice process, so the divider shares the controller's image
    // and its output is counted by the controller directly.
    pll_ctrl_cosim controller (
        .control ({control[7], divider_out[1], control[4:0]}),
        .drive   (drive),
        .status  (controller_status)
    );

    mmd_beh divider (
        .control ({control[6:5], drive[13:8]}),
        .result  (divider_out)
    );

    assign status = {controller_status, divider_out};

endmodule
