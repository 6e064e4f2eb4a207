// Behavioural multi-modulus divider for the settling run, in step with the transistor divider
`timescale 1ns / 1ps

module mmd_beh (
    input  logic [6:0] control,
    output logic [0:0] result
);

    logic       clock;
    logic [5:0] modulus;
    logic [5:0] count = 6'd1;
    logic [5:0] length = 6'd30;
    logic       out = 1'b0;

    assign clock = control[6];
    assign modulus = control[5:0];
    assign result[0] = out;

    // one rising output edge per modulus cycles of the oscillator
    always @(posedge clock) begin
        if (count <= 6'd1) begin
            count <= modulus;
            length <= modulus;
            out <= 1'b1;
        end else begin
            count <= count - 6'd1;
            if (count - 6'd1 == (length >> 1))
                out <= 1'b0;
        end
    end

endmodule
