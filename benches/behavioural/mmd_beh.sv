// Behavioural multi-modulus divider for the settling run, in step with the transistor divider
`timescale 1ns / 1ps

module mmd_beh (
    input  logic [7:0] control,
    output logic [1:0] result
);

    logic       clock;
    logic       release_edge;
    logic [5:0] modulus;
    logic [5:0] count = 6'd1;
    logic [5:0] length = 6'd30;
    logic       out = 1'b0;
    logic       held = 1'b1;
    logic       armed = 1'b0;

    assign clock = control[7];
    assign release_edge = control[6];
    assign modulus = control[5:0];
    assign result = {out, !held};

    // release on the first DTC edge, as the transistor divider's release
    // The first count is one short, so that the output, which reaches the PFD some 0.33 ns after
    // the oscillator edge that ends the count, lands within half a period of the next DTC edge.
    always @(posedge release_edge) if ($time > 0 && held) armed <= 1'b1;

    // one rising output edge per modulus cycles of the oscillator
    always @(posedge clock) begin
        if (held) begin
            if (armed) begin
                held   <= 1'b0;
                count  <= modulus - 6'd1;
                length <= modulus;
            end
        end else if (count <= 6'd1) begin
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
